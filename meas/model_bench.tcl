set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here wave.tcl]
source [file join $here rf.tcl]
source [file join $here model_fit.tcl]

set backoff 6.0
set qam_papr_db 5.8
set qam_symbols 2000
set qam_seed 20240611
set model_levels {}
for {set level -38.0} {$level <= 20.0} {set level [expr {$level + 0.5}]} {
    lappend model_levels $level
}
set small_signal_dbm -38.0
set held_levels {-26.0 -14.0 -8.0 -4.0 0.0 4.0 8.0 14.0}
set loaded_levels {-26.0 -8.0 -4.0 0.0 8.0 14.0}
set rf_knots 8

proc note {message} {
    puts stderr "model: $message"
}

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        model::fail "$name is not set"
    }
    return $env($name)
}

# a bench deck copied into the run folder behind the corner's header and netlist
proc deck {name {levels {}} {run {}} {overrides {}}} {
    global root directory
    set source [file join $root bench model_$name.spice]
    set lines [meas::read_lines $source]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    set replaced 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+((bench|circuit)/\S+)$} $line -> path]} {
            set line ".include [file join $root $path]"
        } elseif {[regexp {^\.param\s+(\w+)=\S+$} $line -> parameter] && [dict exists $overrides $parameter]} {
            set line ".param $parameter=[dict get $overrides $parameter]"
            dict unset overrides $parameter
        } elseif {[regexp {^compose levels values } $line]} {
            if {[llength $levels] == 0} {
                model::fail "$source takes levels and none were given"
            }
            set line "compose levels values [join [lmap level $levels {format (%.4f) $level}]]"
            incr replaced
        }
        lappend out $line
    }
    if {[llength $levels] > 0 && $replaced != 1} {
        model::fail "$source has no single 'compose levels values' line"
    }
    if {[dict size $overrides] > 0} {
        model::fail "$source has no single-valued .param line for [join [dict keys $overrides] {, }]"
    }
    if {$run eq ""} {
        set run $name
    }
    set path [file join $directory model_$run.spice]
    set channel [open $path w]
    puts $channel [join $out \n]
    close $channel
    return $path
}

proc simulate {name {levels {}} {run {}} {overrides {}}} {
    global directory
    set path [deck $name $levels $run $overrides]
    set log [file join $directory [file rootname [file tail $path]].log]
    set status [catch {exec -ignorestderr ngspice -b [file tail $path] < /dev/null > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error\M|fatal|.*interrupted due to error|.*timestep too small|.*no such command)} $line]} {
            model::fail "$name: ngspice printed '[string trim $line]', see $log"
        }
    }
    if {$status} {
        model::fail "$name: ngspice failed ($message), see $log"
    }
    return $log
}

# change in dB of a fundamental between its window and the same window 100 ns earlier
proc settle_db {data name} {
    lassign [meas::fundamental $data $name] late
    lassign [meas::fundamental [meas::earlier $data 100e-9] $name] early
    if {$early <= 0} {
        model::fail "[dict get $data file]: no $name 100 ns before the end"
    }
    expr {20 * log10($late / $early)}
}

# output power, supply current and phase of each macro level
proc macro_levels {levels} {
    global directory
    cd $directory
    simulate macro $levels
    set rows {}
    set index 0
    foreach level $levels {
        set data [meas::read_data [file join $directory macro_$index.txt]]
        lassign [meas::fundamental $data vout] amplitude phase
        lassign [meas::fundamental $data vin] input_amplitude input_phase
        set pout [meas::dbm [meas::power $amplitude 50.0]]
        lappend rows [dict create pav $level pout $pout ipa [meas::mean $data ipa] \
            phase [meas::wrap [expr {$phase - $input_phase}]] settle [settle_db $data vout]]
        file rename -force [file join $directory macro_$index.txt] [file join $directory macro_[format %.3f $level].txt]
        incr index
    }
    return $rows
}

# Source, gate phasors, drain swing and one side's channel current of each stage at each level of the
# drive chain. The channel current is the drain pin's less what the stage's own output admittance at its
# quiescent point carries, because the combiner's matrix holds that admittance.
proc chain_levels {levels admittance held} {
    global directory
    cd $directory
    set run [expr {$held ? "chain_held" : "chain_loaded"}]
    simulate chain $levels $run [dict create held $held]
    set degree [expr {acos(-1) / 180}]
    set rows {}
    set index 0
    foreach level $levels {
        set path [file join $directory chain_$index.txt]
        set data [meas::read_data $path]
        lassign [meas::fundamental $data vin] source source_phase
        set row [dict create pav $level source $source]
        set settle {}
        foreach side {main aux} {
            lappend settle [settle_db $data gate_$side]
            lassign [meas::fundamental $data gate_$side] gate gate_phase
            lassign [meas::fundamental $data drain_$side] drain drain_phase
            lassign [meas::fundamental $data ${side}_p] pin pin_phase
            lassign [dict get $admittance $side] conductance susceptance
            set drain_re [expr {$drain * cos($drain_phase * $degree)}]
            set drain_im [expr {$drain * sin($drain_phase * $degree)}]
            set channel_re [expr {$pin * cos($pin_phase * $degree) - $conductance * $drain_re + $susceptance * $drain_im}]
            set channel_im [expr {$pin * sin($pin_phase * $degree) - $conductance * $drain_im - $susceptance * $drain_re}]
            set channel_phase [expr {atan2($channel_im, $channel_re) / $degree}]
            dict set row ${side}_gate $gate
            dict set row ${side}_phase [meas::wrap [expr {$gate_phase - $source_phase}]]
            dict set row ${side}_current [expr {hypot($channel_re, $channel_im)}]
            dict set row ${side}_turn [meas::wrap [expr {$channel_phase - $gate_phase}]]
            dict set row ${side}_drain [list $drain [meas::wrap [expr {$drain_phase - $gate_phase}]]]
            set harmonics [list [dict get $row ${side}_drain]]
            foreach order {2 3 4} {
                lassign [meas::fundamental $data drain_$side [expr {5 * $order}] [expr {$order * $meas::f0}]] size size_phase
                lappend harmonics [list $size [meas::wrap [expr {$size_phase - $order * $gate_phase}]]]
            }
            dict set row ${side}_harmonics $harmonics
            dict set row ${side}_drain_dc [meas::mean $data drain_$side]
            dict set row ${side}_bias [meas::mean $data bias_$side]
            if {[dict get $row ${side}_current] >= 1e-3} {
                lappend settle [settle_db $data ${side}_p]
            }
        }
        dict set row settle [tcl::mathfunc::max {*}[lmap value $settle {expr {abs($value)}}]]
        lappend rows $row
        file rename -force $path [file join $directory ${run}_[format %.3f $level].txt]
        incr index
    }
    return $rows
}

proc by_drive {a b} {
    expr {[dict get $a pav] < [dict get $b pav] ? -1 : [dict get $a pav] > [dict get $b pav]}
}

proc row_at {rows pav} {
    foreach row $rows {
        if {[dict get $row pav] == $pav} {
            return $row
        }
    }
    return {}
}

proc column_of {rows key} {
    lmap row $rows {dict get $row $key}
}

proc mean_of {rows key} {
    expr {[tcl::mathop::+ {*}[column_of $rows $key]] / [llength $rows]}
}

proc phasor {amplitude degrees} {
    set angle [expr {$degrees * acos(-1) / 180}]
    list [expr {$amplitude * cos($angle)}] [expr {$amplitude * sin($angle)}]
}

# gate drive of both stages from the held chain, each at its mean bias
proc stage_drives {law held least} {
    set drives [dict create]
    foreach side {main aux} {
        dict set drives $side [model::stage_drive $law [mean_of $held ${side}_bias] [column_of $held ${side}_drain_dc] \
            [column_of $held ${side}_gate] [column_of $held ${side}_current] [column_of $held ${side}_turn] \
            $least [column_of $held ${side}_drain]]
    }
    return $drives
}

proc run_model {name arguments} {
    global directory
    set log [file join $directory model_$name.log]
    if {[catch {exec -ignorestderr vvp -N [file join $directory model.vvp] {*}$arguments > $log 2>@1} message]} {
        model::fail "model run $name failed ($message), see $log"
    }
    foreach line [meas::read_lines $log] {
        if {[string match angdor_model:* $line] || [string match model_tb:* $line]} {
            model::fail "model run $name: $line"
        }
    }
}

proc read_model_table {path} {
    set rows {}
    foreach line [meas::read_lines $path] {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        if {[llength $line] != 5} {
            model::fail "$path: '$line' is not five fields"
        }
        lassign [lmap field $line {model::number $field $path}] pav pout phase supply de
        lappend rows [dict create pav $pav pout $pout phase $phase supply_ma $supply de $de]
    }
    if {[llength $rows] == 0} {
        model::fail "$path: no levels"
    }
    return $rows
}

proc write_levels {path levels} {
    set channel [open $path w]
    puts $channel [join [lmap level $levels {format %.6f $level}] \n]
    close $channel
}

# The model's tables have a fixed number of knots, so a shorter table repeats its last.
proc knot_parameters {parameters label table keys names prefix knots} {
    set count [llength [dict get $table [lindex $keys 0]]]
    if {$count > $knots} {
        model::fail "$label: $count levels for a table of $knots knots"
    }
    for {set k 0} {$k < $knots} {incr k} {
        set index [expr {min($k, $count - 1)}]
        foreach key $keys name $names {
            dict set parameters ${prefix}_${name}_$k [lindex [dict get $table $key] $index]
        }
    }
    return $parameters
}

proc main {} {
    global root directory backoff qam_papr_db qam_symbols qam_seed model_levels small_signal_dbm held_levels loaded_levels rf_knots
    set directory [meas::run_folder]
    set vpa [model::number [environment SIGNOFF_VPA] SIGNOFF_VPA]
    cd $directory

    # stage, bias and cascode
    set log [simulate stage]
    model::read_figures $log {vgm_v vga_v vcas_v vbd_v}
    set table [model::read_columns [file join $directory stage_iv.txt] {vgs vds id_side}]
    set vgs {}
    set vds {}
    set current {}
    # every 0.1 V of drain below 1 V, where the main's drain dips at back-off, and every 0.2 V above
    foreach g [dict get $table vgs] d [dict get $table vds] i [dict get $table id_side] {
        set step [expr {$d < 1.0 ? 10 : 5}]
        if {$g >= 0.3 - 1e-6 && abs($g * 10 - round($g * 10)) < 1e-3 && abs($d * $step - round($d * $step)) < 1e-3} {
            lappend vgs $g
            lappend vds $d
            lappend current $i
        }
    }
    set law [model::fit_stage $vgs $vds $current [expr {min(5.2, 2 * $vpa + 0.4)}]]

    # combiner, and the output admittance a side that its matrix holds with the stages at rest
    set names {rdc_main_ohm rdc_aux_ohm yout_main_re_s yout_main_im_s yout_aux_re_s yout_aux_im_s}
    foreach port {main aux out} {
        foreach from {main aux} {
            lappend names z_${port}_${from}_re z_${port}_${from}_im
        }
    }
    foreach order {2 3 4} {
        foreach port {main aux} {
            foreach from {main aux} {
                lappend names z${order}_${port}_${from}_re z${order}_${port}_${from}_im
            }
        }
    }
    set log [simulate combiner]
    set network [model::read_figures $log $names]
    set admittance [dict create]
    set output [dict create]
    set rows [model::read_rows $log output_capacitance 3]
    foreach side {main aux} column {1 2} {
        dict set admittance $side [list [dict get $network yout_${side}_re_s] [dict get $network yout_${side}_im_s]]
        dict set output $side [model::fit_output [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row $column}]]
    }

    # splitter, drivers and stages under drive
    set drive [model::read_figures [simulate drive] {split_main_mag split_main_deg split_aux_mag split_aux_deg
        driver_main_mag driver_main_deg driver_aux_mag driver_aux_deg}]
    set chain [lsort -command by_drive [chain_levels $loaded_levels $admittance 0]]
    set held [lsort -command by_drive [chain_levels $held_levels $admittance 1]]
    # The drive chain repeats the macro's wiring of its blocks, so its gate gain at the smallest level
    # must agree with the macro's own ac gain, or the chain no longer stands for the macro.
    set chain_match 0.0
    foreach side {main aux} {
        set gain [expr {[dict get $drive split_${side}_mag] * [dict get $drive driver_${side}_mag]}]
        foreach rows [list $chain $held] {
            set first [lindex $rows 0]
            set match [expr {20 * log10([dict get $first ${side}_gate] / [dict get $first source] / $gain)}]
            set chain_match [expr {max($chain_match, abs($match))}]
        }
    }
    if {$chain_match > 0.5} {
        model::fail "the drive chain's small-signal gate gain differs from the macro's by [format %.2f $chain_match] dB"
    }

    # The branches are taken with the drains held. The part of the drain swing that reaches the gates
    # comes from the two chains' gates at the same source.
    set branch [dict create]
    set feedback [dict create]
    foreach side {main aux} {
        dict set branch $side [model::branch_table [column_of $held source] [column_of $held ${side}_gate] \
            [column_of $held ${side}_phase]]
        set forward {}
        set loaded {}
        set drains {}
        foreach swinging $chain {
            set still [row_at $held [dict get $swinging pav]]
            if {$still eq ""} {
                model::fail "the loaded chain ran at [dict get $swinging pav] dBm, where the held chain did not"
            }
            lassign [dict get $swinging ${side}_drain] drain drain_deg
            lappend forward [phasor [dict get $still ${side}_gate] [dict get $still ${side}_phase]]
            lappend loaded [phasor [dict get $swinging ${side}_gate] [dict get $swinging ${side}_phase]]
            lappend drains [phasor [expr {2 * $drain}] [expr {$drain_deg + [dict get $swinging ${side}_phase]}]]
        }
        dict set feedback $side [model::fit_feedback $forward $loaded $drains]
    }

    # The stages' gate drive is fitted with the drains held, where the knee plays no part.
    set stage_drive [stage_drives $law $held 1e-6]

    # What the loaded chain's stages draw beyond the model's law, drive table, knee and capacitance is taken
    # as output admittance under drive, against the drain's fundamental.
    set admittance_drive [dict create]
    foreach side {main aux} {
        set amplitudes {}
        set measured {}
        set predicted {}
        set drains {}
        foreach row $chain {
            set amplitude [dict get $row ${side}_gate]
            lappend amplitudes $amplitude
            lappend measured [phasor [dict get $row ${side}_current] [dict get $row ${side}_turn]]
            lappend predicted [model::side_current $law [dict get $output $side] [dict get $stage_drive $side] \
                [dict get $row ${side}_bias] $amplitude [dict get $row ${side}_drain_dc] [dict get $row ${side}_harmonics]]
            lappend drains [phasor {*}[dict get $row ${side}_drain]]
        }
        dict set admittance_drive $side [model::fit_admittance $amplitudes $measured $predicted $drains]
    }

    # wake-up from the enables
    simulate wake
    set wake [meas::read_data [file join $directory wake.txt]]
    set time [meas::column $wake time]
    set bias_on [model::crossing $time [meas::column $wake bias_enable] [expr {[environment SIGNOFF_VDD] / 2}] 0]
    set driver_on [model::crossing $time [meas::column $wake driver_enable] [expr {[environment SIGNOFF_VDD] / 2}] 0]
    set settling [dict create]
    foreach name {gate_main gate_aux} {
        set values [meas::column $wake $name]
        set final [model::mean_between $time $values [expr {$driver_on - 100e-9}] [expr {$driver_on - 10e-9}]]
        dict set settling $name [model::first_order $time $values $bias_on [expr {$driver_on - 10e-9}] 0.0 $final]
        dict set settling $name final $final
    }
    set values [meas::column $wake pair_main]
    set idle [model::mean_between $time $values [expr {$driver_on - 100e-9}] [expr {$driver_on - 10e-9}]]
    set final [model::mean_between $time $values [expr {[lindex $time end] - 100e-9}] [lindex $time end]]
    dict set settling driver [model::first_order $time $values $driver_on [lindex $time end] $idle $final]

    # parameters of the model at this corner
    set parameters [dict create \
        VGM_V [dict get $settling gate_main final] \
        VGA_V [dict get $settling gate_aux final] \
        DELAY_NS [expr {1e9 * [dict get $settling gate_main delay]}] \
        DELAY_GA_NS [expr {1e9 * [dict get $settling gate_aux delay]}] \
        TAU_GM_NS [expr {1e9 * [dict get $settling gate_main tau]}] \
        TAU_GA_NS [expr {1e9 * [dict get $settling gate_aux tau]}] \
        TAU_DRV_NS [expr {max(0.01, 1e9 * [dict get $settling driver tau])}]]
    foreach side {main aux} prefix {MAIN AUX} {
        set parameters [knot_parameters $parameters "$side branch" [dict get $branch $side] \
            {sources gains degrees} {SOURCE_V GAIN DEG} ${prefix}_BRANCH $rf_knots]
        set parameters [knot_parameters $parameters "$side gate drive" [dict get $stage_drive $side] \
            {amplitudes gains degrees} {AMPLITUDE GAIN DEG} ${prefix}_RF $rf_knots]
        foreach key {re_0 re_1 re_2 im_0 im_1 im_2 low_v high_v} {
            dict set parameters ${prefix}_FEEDBACK_[string toupper $key] [dict get $feedback $side $key]
        }
        foreach key {g_1 g_2 b_1 b_2 high_v} {
            dict set parameters ${prefix}_ADMITTANCE_[string toupper $key] [dict get $admittance_drive $side $key]
        }
        foreach key {saturated_f junction_v grading triode_f edge_v width_v} {
            dict set parameters ${prefix}_CAP_[string toupper $key] [dict get $output $side $key]
        }
    }
    foreach {key name} {vt_v VT_V slope_v SLOPE_V exponent EXPONENT gain GAIN imax_a IMAX_A sharpness SHARPNESS
                        knee_v KNEE_V knee_exponent KNEE_EXPONENT lambda LAMBDA} {
        dict set parameters STAGE_$name [dict get $law $key]
    }
    foreach port {main aux out} {
        foreach from {main aux} {
            foreach part {re im} {
                dict set parameters Z_[string toupper ${port}_${from}_$part] [dict get $network z_${port}_${from}_$part]
            }
        }
    }
    foreach order {2 3 4} {
        foreach port {main aux} {
            foreach from {main aux} {
                foreach part {re im} {
                    dict set parameters Z${order}_[string toupper ${port}_${from}_$part] [dict get $network z${order}_${port}_${from}_$part]
                }
            }
        }
    }
    dict set parameters MAIN_DC_OHM [dict get $network rdc_main_ohm]
    dict set parameters AUX_DC_OHM [dict get $network rdc_aux_ohm]

    # the model, built with its parameters as defparams
    set channel [open [file join $directory model_fitted.sv] w]
    puts $channel "// fitted at corner [environment SIGNOFF_CORNER] by meas/model_bench.tcl"
    puts $channel "module model_fitted;"
    dict for {name value} $parameters {
        puts $channel "  defparam model_tb.model.$name = [format %.8g $value];"
    }
    puts $channel "endmodule"
    close $channel
    set sources [list [file join $root bench model_tb.sv] {*}[lsort [glob [file join $root model *.sv]]] \
        [file join $directory model_fitted.sv]]
    if {[catch {exec iverilog -g2012 -s model_tb -s model_fitted -o [file join $directory model.vvp] {*}$sources 2>@1} message]} {
        model::fail "iverilog failed: $message"
    }

    # the model's own saturation and back-off drive
    write_levels [file join $directory model_levels.txt] $model_levels
    run_model sweep [list +vpa=$vpa +levels=[file join $directory model_levels.txt] +table=[file join $directory model_table.txt]]
    set rows [read_model_table [file join $directory model_table.txt]]
    set pav [column_of $rows pav]
    set pout [column_of $rows pout]
    set sat [meas::compression $pav $pout]
    set psat_model [dict get $sat pout_dbm]
    set drive_sat_model [dict get $sat pin_dbm]
    set position [meas::locate $pout [expr {$psat_model - $backoff}]]
    set drive_backoff_model [meas::at_position $pav $position]
    set de_backoff_model [meas::at_position [column_of $rows de] $position]

    # the macro around the model's own back-off and saturation drives, then at both back-off drives
    set levels [list $small_signal_dbm]
    foreach centre [list $drive_backoff_model $drive_sat_model] {
        foreach offset {-2 0 2} {
            lappend levels [expr {round(2 * ($centre + $offset)) / 2.0}]
        }
    }
    set levels [lsort -real -unique $levels]
    set macro [macro_levels $levels]
    for {set pass 0} {1} {incr pass} {
        set macro [lsort -command by_drive $macro]
        set macro_pav [column_of $macro pav]
        set macro_pout [column_of $macro pout]
        set more {}
        if {[catch {meas::compression $macro_pav $macro_pout} sat]} {
            set top [lindex $macro_pav end]
            set more [list [expr {$top + 2}] [expr {$top + 4}]]
        } else {
            set psat_macro [dict get $sat pout_dbm]
            lassign [meas::locate $macro_pout [expr {$psat_macro - $backoff}]] index
            set low [lindex $macro_pav $index]
            set high [lindex $macro_pav [expr {$index + 1}]]
            if {$high - $low > 2.5} {
                set more [list [expr {round($low + $high) / 2.0}]]
            }
        }
        if {[llength $more] == 0} break
        if {$pass >= 3} {
            model::fail "macro: no 2 dB bracket of saturation and back-off after [llength $macro] levels"
        }
        lappend macro {*}[macro_levels $more]
    }
    set drive_backoff_macro [meas::at_position $macro_pav [meas::locate $macro_pout [expr {$psat_macro - $backoff}]]]
    set exact [macro_levels [list $drive_backoff_macro $drive_backoff_model]]

    write_levels [file join $directory model_exact.txt] [list $drive_backoff_macro $drive_backoff_model]
    run_model exact [list +vpa=$vpa +levels=[file join $directory model_exact.txt] +table=[file join $directory model_exact_table.txt] \
        +qam=[file join $directory model_qam.txt] +target_dbm=[expr {$psat_model - $qam_papr_db}] \
        +papr_db=$qam_papr_db +symbols=$qam_symbols +seed=$qam_seed]
    set model_exact [read_model_table [file join $directory model_exact_table.txt]]
    set qam [model::read_figures [file join $directory model_qam.txt] {qam_papr_db qam_pout_dbm qam_pav_dbm qam_de_pct}]

    set errors {}
    foreach row $model_exact transistor $exact {
        lappend errors [expr {[dict get $row pout] - [dict get $transistor pout]}]
    }
    set worst [model::worst_error [column_of $model_exact pout] [column_of $exact pout]]

    # record
    set channel [open [file join $directory model_parameters.txt] w]
    dict for {name value} $parameters {
        puts $channel [format "%-22s %.6g" $name $value]
    }
    puts $channel [format "%-22s %.4g" stage_fit_rms [dict get $law rms]]
    foreach side {main aux} {
        puts $channel [format "%-22s %.4g" ${side}_output_fit_rms [dict get $output $side rms]]
    }
    close $channel
    foreach row $macro {
        puts [format "# macro pav %7.3f dBm  pout %7.3f dBm  gain %6.3f dB  ipa %6.2f mA" [dict get $row pav] \
            [dict get $row pout] [expr {[dict get $row pout] - [dict get $row pav]}] [expr {1e3 * [dict get $row ipa]}]]
    }

    set figures [dict create \
        error_db $worst \
        error_backoff_macro_db [lindex $errors 0] \
        error_backoff_model_db [lindex $errors 1] \
        psat_dbm $psat_model \
        psat_macro_dbm $psat_macro \
        gain_ss_db [dict get [meas::compression $pav $pout] gain_ss_db] \
        gain_ss_macro_db [expr {[lindex $macro_pout 0] - [lindex $macro_pav 0]}] \
        pin_backoff_dbm $drive_backoff_model \
        pin_backoff_macro_dbm $drive_backoff_macro \
        de_backoff_pct $de_backoff_model \
        qam_de_pct [dict get $qam qam_de_pct] \
        qam_papr_db [dict get $qam qam_papr_db] \
        qam_pout_dbm [dict get $qam qam_pout_dbm] \
        fit_vgm_v [dict get $parameters VGM_V] \
        fit_vga_v [dict get $parameters VGA_V] \
        fit_delay_ns [dict get $parameters DELAY_NS] \
        fit_delay_ga_ns [dict get $parameters DELAY_GA_NS] \
        fit_tau_gm_ns [dict get $parameters TAU_GM_NS] \
        fit_tau_ga_ns [dict get $parameters TAU_GA_NS] \
        fit_tau_drv_ns [dict get $parameters TAU_DRV_NS] \
        fit_stage_rms [dict get $law rms] \
        chain_match_db $chain_match \
        settle_db [tcl::mathfunc::max {*}[lmap row [concat $macro $exact $chain $held] {expr {abs([dict get $row settle])}}]]]
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}

if {[catch main message]} {
    note $message
    exit 1
}
