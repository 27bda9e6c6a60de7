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
        if {$check <= 0} {
            meas::fail "$where: settling check of [format %g $check] ns is not positive"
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

    # the same window check_ns earlier
    lassign [window_power [meas::earlier $data [expr {$check_ns * 1e-9}]] $cycles $vpa] early_w early_dc_w
    dict set figures settle_db [expr {[dict get $figures pout_dbm] - [meas::dbm $early_w]}]
    dict set figures settle_de_pts [expr {[dict get $figures de_pct] - 100 * $early_w / $early_dc_w}]

    # stage output power and the main load
    set stage_w 0.0
    foreach stage {m a} {
        set v [dict get $figures vd${stage}_d]
        set i [dict get $figures id${stage}_d]
        set stage_w [expr {$stage_w + [stage_power [dict get $v amp] [dict get $v phase] [dict get $i amp] [dict get $i phase]]}]
    }
    dict set figures device_eff_pct [expr {100 * $stage_w / $dc_w}]
    dict set figures passive_eff_pct [expr {$stage_w > 0 ? 100 * $pout_w / $stage_w : ""}]
    set v [dict get $figures vdm_d]
    set i [dict get $figures idm_d]
    dict set figures rload_main_ohm [expr {[dict get $i amp] > 0
        ? [dict get $v amp] / [dict get $i amp] * cos(([dict get $v phase] - [dict get $i phase]) * acos(-1) / 180)
        : ""}]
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

proc table_lines {rows} {
    set lines [list [format "%-4s %5s %8s %6s %8s %7s %7s %9s %8s %8s %8s %8s %7s %7s %7s %7s %8s %9s" \
        kind index pav_dbm vpa_v pout_dbm gain_db de_pct phase_deg idc_ma idm_ma ida_ma lag_deg \
        vgm_v vga_v vdm_v vda_v rload_ohm settle_db]]
    foreach row $rows {
        set rload [dict get $row rload_main_ohm]
        if {$rload eq ""} {
            set rload -
        } else {
            set rload [format %.2f $rload]
        }
        lappend lines [format "%-4s %5d %8.3f %6.3f %8.3f %7.3f %7.2f %9.2f %8.3f %8.3f %8.3f %8.2f %7.4f %7.4f %7.4f %7.4f %8s %9.4f" \
            [dict get $row kind] [dict get $row index] [dict get $row pav] [dict get $row vpa] \
            [dict get $row pout_dbm] [dict get $row gain_db] [dict get $row de_pct] [dict get $row phase_deg] \
            [expr {1e3 * [dict get $row dc_w] / [dict get $row vpa]}] \
            [expr {1e3 * [dict get $row idm_d amp]}] [expr {1e3 * [dict get $row ida_d amp]}] [dict get $row lag_deg] \
            [dict get $row vgm_d amp] [dict get $row vga_d amp] [dict get $row vdm_d amp] [dict get $row vda_d amp] \
            $rload [dict get $row settle_db]]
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

    # main load and the split of efficiency at back-off
    set rload [pick $dut rload_main_ohm]
    optional rload_main_backoff_ohm {meas::at_output $pout $rload $target}
    optional rload_main_sat_ohm {
        set pair [lrange $rload [lindex $position 0] [expr {[lindex $position 0] + 1}]]
        expr {"" in $pair ? "" : [meas::at_position $rload $position]}
    }
    optional device_eff_backoff_pct {meas::at_output $pout [pick $dut device_eff_pct] $target}
    optional passive_eff_backoff_pct {
        set passive [pick $dut passive_eff_pct]
        lassign [meas::locate $pout $target] index
        expr {"" in [lrange $passive $index [expr {$index + 1}]] ? "" : [meas::at_output $pout $passive $target]}
    }

    # gain flatness and load modulation
    set gains [pick $dut gain_db]
    dict set figures gain_step_db [expr {[lindex $gains 1] - [lindex $gains 0]}]
    optional load_ratio {
        expr {[dict exists $figures rload_main_sat_ohm] && [dict exists $figures rload_main_backoff_ohm]
            ? [dict get $figures rload_main_backoff_ohm] / [dict get $figures rload_main_sat_ohm] : ""}
    }

    # Gain expansion over the small-signal gain. The lowest level counts too, so a gain
    # that only falls reads exactly 0 and noise never prints a negative expansion.
    set expansion 0.0
    foreach gain $gains {
        set expansion [expr {max($expansion, $gain - [dict get $figures gain_ss_db])}]
    }
    dict set figures gain_expansion_db $expansion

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
        set ref_pout [pick $ref pout_dbm]
        meas::check_levels [pick $ref pav] $ref_pout
        optional de_backoff_ref_pct {meas::at_output $ref_pout [pick $ref de_pct] $target}
        if {[dict exists $figures de_backoff_ref_pct]} {
            dict set figures aux_cost_pts [expr {[dict get $figures de_backoff_ref_pct] - [dict get $figures de_backoff_pct]}]
        }
        lappend rows {*}$ref
    } else {
        note "no ref levels, so the aux-off reference figures are not printed"
    }

    # settling over every level, the reference's too
    set settle 0.0
    set settle_de 0.0
    foreach row $rows {
        set settle [expr {max($settle, abs([dict get $row settle_db]))}]
        set settle_de [expr {max($settle_de, abs([dict get $row settle_de_pts]))}]
    }
    dict set figures settle_db $settle
    dict set figures settle_de_pts $settle_de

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
