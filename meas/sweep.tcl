set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here rf.tcl]

set cycles 5
set load 50.0
set backoff 6.0
set ampm_span 10.0
set drain_columns {vdrv_main_dp vdrv_main_dn vdrv_aux_dp vdrv_aux_dn}

proc note {message} {
    puts stderr "sweep: $message"
}

proc read_levels {path} {
    set levels {}
    set line_number 0
    foreach line [meas::read_lines $path] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set where "$path:$line_number"
        if {[catch {llength $line} count] || $count != 5} {
            meas::fail "$where: expected KIND INDEX PAV_DBM VPA CHECK_NS"
        }
        lassign $line kind index pav vpa check
        if {$kind ni {dut ref}} {
            meas::fail "$where: kind '$kind' is neither dut nor ref"
        }
        if {![string is integer -strict $index]} {
            meas::fail "$where: index '$index' is not an integer"
        }
        set pav [meas::number $pav $where]
        set vpa [meas::number $vpa $where]
        if {$vpa <= 0} {
            meas::fail "$where: PA supply $vpa V is not positive"
        }
        set check [meas::number $check $where]
        if {$check < 0} {
            meas::fail "$where: settling check of [format %g $check] ns is negative"
        }
        if {[dict exists $levels $kind $index]} {
            meas::fail "$where: $kind $index appears twice"
        }
        dict set levels $kind $index [dict create pav $pav vpa $vpa check $check]
    }
    if {![dict exists $levels dut]} {
        meas::fail "$path: no dut levels"
    }
    return $levels
}

proc stage_power {vamp vphase iamp iphase} {
    expr {$vamp * $iamp * cos(($vphase - $iphase) * acos(-1) / 180) / 2}
}

# The load a stage's channel sees, V^2/(2P), and its current in phase with the drain
# voltage, 2P/|V|. The port current also carries the current of the stage's own
# capacitance, which P leaves out, so both follow the channel alone.
proc stage_load {vamp power} {
    expr {$power > 0 ? $vamp * $vamp / (2 * $power) : ""}
}

proc stage_share {vamp power} {
    expr {$vamp > 0 ? 2 * $power / $vamp : ""}
}

# output power and drain efficiency of one window
proc window_power {data cycles vpa} {
    global load
    lassign [meas::fundamental $data vout $cycles] amplitude
    set pout_w [meas::power $amplitude $load]
    set dc_w [expr {$vpa * [meas::mean $data ipa $cycles]}]
    if {$dc_w <= 0} {
        meas::fail "[dict get $data file]: PA supply power $dc_w W is not positive"
    }
    list $pout_w $dc_w
}

proc level_figures {path pav vpa check_ns} {
    global cycles load drain_columns
    set data [meas::read_data $path]
    set figures [dict create pav $pav vpa $vpa]

    foreach name {vin vout idm_d ida_d vgm_d vga_d vdm_d vda_d} {
        lassign [meas::fundamental $data $name $cycles] amplitude phase
        dict set figures $name [dict create amp $amplitude phase $phase]
    }

    # output and drain efficiency
    lassign [window_power $data $cycles $vpa] pout_w dc_w
    dict set figures pout_w $pout_w
    dict set figures pout_dbm [meas::dbm $pout_w]
    dict set figures gain_db [expr {[dict get $figures pout_dbm] - $pav}]
    dict set figures dc_w $dc_w
    dict set figures de_pct [expr {100 * $pout_w / $dc_w}]
    dict set figures phase_deg [meas::wrap [expr {[dict get $figures vout phase] - [dict get $figures vin phase]}]]

    # the same window check_ns earlier, where the level has one
    if {$check_ns > 0} {
        lassign [window_power [meas::earlier $data [expr {$check_ns * 1e-9}]] $cycles $vpa] early_w early_dc_w
        dict set figures settle_db [expr {[dict get $figures pout_dbm] - [meas::dbm $early_w]}]
        dict set figures settle_de_pts [expr {[dict get $figures de_pct] - 100 * $early_w / $early_dc_w}]
    } else {
        dict set figures settle_db ""
        dict set figures settle_de_pts ""
    }

    # stage output power, load and in-phase current
    set stage_w 0.0
    foreach stage {m a} name {main aux} {
        set v [dict get $figures vd${stage}_d]
        set i [dict get $figures id${stage}_d]
        set power [stage_power [dict get $v amp] [dict get $v phase] [dict get $i amp] [dict get $i phase]]
        set stage_w [expr {$stage_w + $power}]
        dict set figures rload_${name}_ohm [stage_load [dict get $v amp] $power]
        dict set figures ireal_${name}_a [stage_share [dict get $v amp] $power]
    }
    dict set figures device_eff_pct [expr {100 * $stage_w / $dc_w}]
    dict set figures passive_eff_pct [expr {$stage_w > 0 ? 100 * $pout_w / $stage_w : ""}]
    dict set figures lag_deg [meas::wrap [expr {[dict get $figures idm_d phase] - [dict get $figures ida_d phase]}]]

    # bias levels, driver currents and driver drains
    set bias [dict create]
    foreach name [meas::columns_like $data bias_*] {
        dict set bias $name [meas::mean $data $name $cycles]
    }
    dict set figures bias $bias
    set drivers [dict create]
    foreach name [meas::columns_like $data idrv_*] {
        dict set drivers $name [dict create least [meas::minimum $data $name $cycles] \
            most [meas::maximum $data $name $cycles] mean [meas::mean $data $name $cycles]]
    }
    dict set figures drivers $drivers
    set drains [dict create]
    foreach name [meas::columns_like $data vdrv_*] {
        if {$name ni $drain_columns} {
            meas::fail "$path: column $name is none of $drain_columns"
        }
        dict set drains $name [dict create \
            least [meas::minimum $data $name $cycles] mean [meas::mean $data $name $cycles]]
    }
    dict set figures drains $drains
    return $figures
}

proc sweep_set {directory levels kind} {
    set rows {}
    dict for {index level} [dict get $levels $kind] {
        set figures [level_figures [file join $directory ${kind}_$index.txt] \
            [dict get $level pav] [dict get $level vpa] [dict get $level check]]
        dict set figures kind $kind
        dict set figures index $index
        lappend rows $figures
    }
    lsort -command {apply {{a b} {
        expr {[dict get $a pav] < [dict get $b pav] ? -1 : [dict get $a pav] > [dict get $b pav]}
    }}} $rows
}

proc pick {rows args} {
    set values {}
    foreach row $rows {
        lappend values [dict get $row {*}$args]
    }
    return $values
}

# a value between two levels, or nothing where either level has none
proc defined_at_position {values position} {
    lassign $position index fraction
    set pair [lrange $values $index [expr {$index + ($fraction == 0 ? 0 : 1)}]]
    expr {"" in $pair ? "" : [meas::at_position $values $position]}
}

proc defined_at_output {pout values target} {
    if {[llength $pout] != [llength $values]} {
        meas::fail "[llength $pout] output levels against [llength $values] values"
    }
    defined_at_position $values [meas::locate $pout $target]
}

proc optional {name script} {
    upvar 1 figures figures
    if {[catch {uplevel 1 $script} value]} {
        note "$name not printed: $value"
    } elseif {$value eq ""} {
        note "$name not printed: undefined at the levels around it"
    } else {
        dict set figures $name $value
    }
}

# Largest gain over the lowest level's. The lowest level counts too, so a gain that
# only falls reads exactly 0 and noise never prints a negative expansion.
proc expansion {gains} {
    set result 0.0
    foreach gain $gains {
        set result [expr {max($result, $gain - [lindex $gains 0])}]
    }
    return $result
}

# The aux's cost is taken at the back-off power where the aux-off reference reaches it at or
# below its own 1 dB compression point (basis 0), and otherwise at that point (basis 1). Above
# it the reference is overdriven, loses efficiency and would flatter the amplifier.
proc aux_cost {ref pout de target} {
    set ref_pav [pick $ref pav]
    set ref_pout [pick $ref pout_dbm]
    set ref_de [pick $ref de_pct]
    set highest [tcl::mathfunc::max {*}$ref_pout]
    set compressed [expr {![catch {meas::compression $ref_pav $ref_pout 1.0} knee]}]
    if {$highest >= $target && (!$compressed || $target <= [dict get $knee pout_dbm])} {
        set ref_at [meas::at_output $ref_pout $ref_de $target]
        set amplifier_at [meas::at_output $pout $de $target]
        return [dict create aux_cost_basis 0 aux_cost_pout_dbm $target de_backoff_ref_pct $ref_at \
            aux_cost_pts [expr {$ref_at - $amplifier_at}]]
    }
    if {!$compressed} {
        meas::fail "the aux-off reference reaches neither the back-off power of [format %.3f $target] dBm\
            (at most [format %.3f $highest] dBm) nor its own 1 dB compression point"
    }
    set compared [dict get $knee pout_dbm]
    set ref_at [meas::at_position $ref_de [dict get $knee position]]
    set amplifier_at [meas::at_output $pout $de $compared]
    dict create aux_cost_basis 1 aux_cost_pout_dbm $compared de_ref_p1db_pct $ref_at \
        de_at_ref_p1db_pct $amplifier_at aux_cost_pts [expr {$ref_at - $amplifier_at}]
}

proc blank_or {format value} {
    if {$value eq ""} {
        return -
    }
    format $format $value
}

# port currents as the combiner takes them, in-phase currents and loads as each channel sees them
proc table_lines {rows} {
    set columns {
        kind %-4s index %5s pav_dbm %8s vpa_v %6s pout_dbm %8s gain_db %7s de_pct %7s phase_deg %9s
        idc_ma %7s iport_main_ma %13s iport_aux_ma %12s lag_deg %8s ireal_main_ma %13s ireal_aux_ma %12s
        vgm_v %7s vga_v %7s vdm_v %7s vda_v %7s rload_ohm %9s rload_aux_ohm %13s
        device_eff_pct %14s passive_eff_pct %15s settle_db %9s
    }
    set lines [list [format [join [dict values $columns]] {*}[dict keys $columns]]]
    foreach row $rows {
        set fields [list [dict get $row kind] [dict get $row index] \
            [format %.3f [dict get $row pav]] [format %.3f [dict get $row vpa]] \
            [format %.3f [dict get $row pout_dbm]] [format %.3f [dict get $row gain_db]] \
            [format %.2f [dict get $row de_pct]] [format %.2f [dict get $row phase_deg]] \
            [format %.3f [expr {1e3 * [dict get $row dc_w] / [dict get $row vpa]}]] \
            [format %.3f [expr {1e3 * [dict get $row idm_d amp]}]] [format %.3f [expr {1e3 * [dict get $row ida_d amp]}]] \
            [format %.2f [dict get $row lag_deg]]]
        foreach name {main aux} {
            set current [dict get $row ireal_${name}_a]
            lappend fields [blank_or %.3f [expr {$current eq "" ? "" : 1e3 * $current}]]
        }
        foreach name {vgm_d vga_d vdm_d vda_d} {
            lappend fields [format %.4f [dict get $row $name amp]]
        }
        lappend fields [blank_or %.2f [dict get $row rload_main_ohm]] [blank_or %.2f [dict get $row rload_aux_ohm]] \
            [format %.2f [dict get $row device_eff_pct]] [blank_or %.2f [dict get $row passive_eff_pct]] \
            [blank_or %.4f [dict get $row settle_db]]
        lappend lines [format [join [dict values $columns]] {*}$fields]
    }
    return $lines
}

proc main {} {
    global backoff ampm_span drain_columns
    set directory [meas::run_folder]
    set levels [read_levels [file join $directory levels.txt]]

    set dut [sweep_set $directory $levels dut]
    set pav [pick $dut pav]
    set pout [pick $dut pout_dbm]
    set figures [dict create]

    # compression point
    set sat [meas::compression $pav $pout]
    set psat [dict get $sat pout_dbm]
    set position [dict get $sat position]
    dict set figures psat_dbm $psat
    dict set figures pin_sat_dbm [dict get $sat pin_dbm]
    dict set figures gain_ss_db [dict get $sat gain_ss_db]

    # back-off, linear in output dBm between levels
    set target [expr {$psat - $backoff}]
    dict set figures de_backoff_pct [meas::at_output $pout [pick $dut de_pct] $target]
    dict set figures gain_backoff_db [meas::at_output $pout [pick $dut gain_db] $target]
    optional ampm_deg {meas::ampm $pout [pick $dut phase_deg] $psat $ampm_span}

    # The psat figures are interpolated in input dBm between the two levels around the 3 dB point.
    dict set figures de_sat_pct [meas::at_position [pick $dut de_pct] $position]
    foreach {name column scale} {
        idm_sat_ma idm_d 1e3  ida_sat_ma ida_d 1e3
        vgm_amp_sat_v vgm_d 1  vga_amp_sat_v vga_d 1  vdm_amp_sat_v vdm_d 1  vda_amp_sat_v vda_d 1
    } {
        dict set figures $name [expr {$scale * [meas::at_position [pick $dut $column amp] $position]}]
    }
    optional aux_main_ratio_sat {expr {[dict get $figures ida_sat_ma] / [dict get $figures idm_sat_ma]}}
    dict set figures aux_lag_sat_deg [meas::wrap [meas::at_position [meas::unwrap [pick $dut lag_deg]] $position]]
    optional gate_ratio_sat {expr {[dict get $figures vga_amp_sat_v] / [dict get $figures vgm_amp_sat_v]}}

    # loads and in-phase currents as the channels see them
    foreach name {main aux} {
        set rload [pick $dut rload_${name}_ohm]
        optional rload_${name}_backoff_ohm {defined_at_output $pout $rload $target}
        optional rload_${name}_sat_ohm {defined_at_position $rload $position}
        optional ireal_${name}_sat_ma {
            set current [defined_at_position [pick $dut ireal_${name}_a] $position]
            expr {$current eq "" ? "" : 1e3 * $current}
        }
    }
    optional aux_share_sat {
        expr {[dict exists $figures ireal_main_sat_ma] && [dict exists $figures ireal_aux_sat_ma]
            && [dict get $figures ireal_main_sat_ma] > 0
            ? [dict get $figures ireal_aux_sat_ma] / [dict get $figures ireal_main_sat_ma] : ""}
    }

    # split of efficiency at back-off
    optional device_eff_backoff_pct {meas::at_output $pout [pick $dut device_eff_pct] $target}
    optional passive_eff_backoff_pct {defined_at_output $pout [pick $dut passive_eff_pct] $target}

    # gain flatness and load modulation
    set gains [pick $dut gain_db]
    dict set figures gain_step_db [expr {[lindex $gains 1] - [lindex $gains 0]}]
    optional load_ratio {
        expr {[dict exists $figures rload_main_sat_ohm] && [dict exists $figures rload_main_backoff_ohm]
            ? [dict get $figures rload_main_backoff_ohm] / [dict get $figures rload_main_sat_ohm] : ""}
    }

    dict set figures gain_expansion_db [expansion $gains]

    # bias sag at the psat drive against the lowest level
    set quiet [dict get [lindex $dut 0] bias]
    set worst 0.0
    dict for {name value} $quiet {
        set moved [expr {1e3 * ([meas::at_position [pick $dut bias $name] $position] - $value)}]
        dict set figures sag_[string range $name 5 end]_mv $moved
        set worst [expr {max($worst, abs($moved))}]
    }
    if {[dict size $quiet] > 0} {
        dict set figures bias_sag_mv $worst
    } else {
        note "bias_sag_mv not printed: no bias_* columns"
    }

    # driver currents at the level nearest the psat drive, against their quiescent means
    set nearest 0
    set drive [dict get $sat pin_dbm]
    for {set k 1} {$k < [llength $pav]} {incr k} {
        if {abs([lindex $pav $k] - $drive) < abs([lindex $pav $nearest] - $drive)} {
            set nearest $k
        }
    }
    set quiet [dict get [lindex $dut 0] drivers]
    set loud [dict get [lindex $dut $nearest] drivers]
    if {[dict size $quiet] == 0} {
        note "idrv_min_sat_ma, idrv_min_ratio and idrv_max_ratio not printed: no idrv_* columns"
    } else {
        set least {}
        set ratios {}
        set peaks {}
        dict for {name quiescent} $quiet {
            set mean [dict get $quiescent mean]
            if {$mean <= 0} {
                meas::fail "driver $name carries no quiescent current"
            }
            if {![dict exists $loud $name]} {
                meas::fail "dut level [dict get [lindex $dut $nearest] index] near the psat drive has no column $name"
            }
            lappend least [dict get $loud $name least]
            lappend ratios [expr {[dict get $loud $name least] / $mean}]
            lappend peaks [expr {[dict get $loud $name most] / $mean}]
        }
        dict set figures idrv_min_sat_ma [expr {1e3 * [tcl::mathfunc::min {*}$least]}]
        dict set figures idrv_min_ratio [tcl::mathfunc::min {*}$ratios]
        dict set figures idrv_max_ratio [tcl::mathfunc::max {*}$peaks]
    }

    # Driver drains at the same level and at the lowest. A run without drain columns still
    # prints the other figures, but a partial set fails, because one drain alone would
    # misstate its driver's level.
    set quiet [dict get [lindex $dut 0] drains]
    set loud [dict get [lindex $dut $nearest] drains]
    if {[dict size $quiet] == 0 && [dict size $loud] == 0} {
        note "vdrv_* figures not printed: no vdrv_* columns"
    } else {
        foreach row [list [lindex $dut 0] [lindex $dut $nearest]] {
            set names [dict keys [dict get $row drains]]
            if {[lsort $names] ne [lsort $drain_columns]} {
                meas::fail "dut level [dict get $row index] has drain columns {$names}, not {$drain_columns}"
            }
        }
        foreach driver {main aux} {
            set names [list vdrv_${driver}_dp vdrv_${driver}_dn]
            set dc [lmap name $names {dict get $loud $name mean}]
            set dc_quiet [lmap name $names {dict get $quiet $name mean}]
            set least [lmap name $names {dict get $loud $name least}]
            dict set figures vdrv_dc_${driver}_v [expr {([lindex $dc 0] + [lindex $dc 1]) / 2}]
            dict set figures vdrv_dc_${driver}_quiet_v [expr {([lindex $dc_quiet 0] + [lindex $dc_quiet 1]) / 2}]
            dict set figures vdrv_min_${driver}_v [tcl::mathfunc::min {*}$least]
        }
    }

    # aux-off reference
    set rows $dut
    if {[dict exists $levels ref]} {
        set ref [sweep_set $directory $levels ref]
        set ref_pav [pick $ref pav]
        set ref_pout [pick $ref pout_dbm]
        meas::check_levels $ref_pav $ref_pout
        set ref_gains [pick $ref gain_db]
        dict set figures gain_ss_ref_db [lindex $ref_gains 0]
        dict set figures gain_expansion_ref_db [expansion $ref_gains]
        optional pout_ref_p1db_dbm {dict get [meas::compression $ref_pav $ref_pout 1.0] pout_dbm}
        if {[catch {aux_cost $ref $pout [pick $dut de_pct] $target} cost]} {
            note "aux_cost_pts not printed: $cost"
        } else {
            set figures [dict merge $figures $cost]
            note [format "aux_cost_pts compared at %s, %.3f dBm" \
                [expr {[dict get $cost aux_cost_basis] == 0 ? "the back-off power" : "the aux-off reference's 1 dB compression point"}] \
                [dict get $cost aux_cost_pout_dbm]]
        }
        lappend rows {*}$ref
    } else {
        note "no ref levels, so the aux-off reference figures are not printed"
    }

    # settling over every level that has a window, the reference's too
    set checked [lsearch -all -inline -not -exact [pick $rows settle_db] ""]
    if {[llength $checked] > 0} {
        dict set figures settle_db [tcl::mathfunc::max {*}[lmap value $checked {expr {abs($value)}}]]
        set checked [lsearch -all -inline -not -exact [pick $rows settle_de_pts] ""]
        dict set figures settle_de_pts [tcl::mathfunc::max {*}[lmap value $checked {expr {abs($value)}}]]
    } else {
        note "settle_db and settle_de_pts not printed: no level has a settling window"
    }

    set lines [table_lines $rows]
    set channel [open [file join $directory sweep_table.txt] w]
    puts $channel [join $lines \n]
    close $channel
    foreach line $lines {
        puts "# $line"
    }
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}

if {[catch main message]} {
    note $message
    exit 1
}
