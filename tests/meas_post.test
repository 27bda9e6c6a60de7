source [file join [file dirname [info script]] cases meas support.tcl]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# sweep levels: pav pout phase de idm ida lag vgm vga vdm vda theta
set dut_table {
    {-16  4.0 -100  4  5.0  0.5 60 0.05 0.12 0.5 0.01  0}
    {-11  9.2 -101  8 10.0  1.0 70 0.09 0.21 1.0 0.05  0}
    { -6 13.6 -103 18 18.0  5.0 80 0.16 0.38 1.8 0.40 20}
    { -4 15.0 -106 24 20.0 12.0 84 0.20 0.48 2.1 0.80 30}
    { -2 16.0 -110 30 22.0 20.0 86 0.25 0.60 2.3 1.10 40}
    {  0 16.5 -118 36 23.0 24.0 90 0.30 0.72 2.4 1.30 40}
    {  2 16.8 -130 38 23.5 26.0 92 0.35 0.84 2.45 1.40 40}
}
set ref_table {
    {-16  3.0 -100  2  5.0 0 0 0.05 0.12 0.5 0.0 0}
    {-11  8.0 -101  5 10.0 0 0 0.09 0.21 1.0 0.0 0}
    { -6 12.5 -102  9 18.0 0 0 0.16 0.38 1.8 0.0 0}
    { -4 13.0 -103 11 20.0 0 0 0.20 0.48 2.1 0.0 0}
    { -2 13.2 -104 12 22.0 0 0 0.25 0.60 2.3 0.0 0}
    {  0 13.3 -105 12.5 23.0 0 0 0.30 0.72 2.4 0.0 0}
}

# Indices run against the drive so that sorting by index would be caught. The
# level nearest the psat drive (0 dBm) has the idrv minimum of 2.5 mA and peak of
# 9.5 mA against a 6 mA mean at the lowest level. vcas sags 7 mV and vgm rises
# 4 mV at psat, interpolated two thirds of the way from -2 to 0 dBm. At that level
# the main driver's drains average 1.35 V and its dn side dips lowest (0.6 V),
# and the aux driver's average 1.25 V with its dp side lowest (0.4 V).
set idrv {
    1 {idrv {idrv_main_p 0.0004 idrv_aux_n 0.0003}}
    2 {idrv {idrv_main_p 0.004 idrv_aux_n 0.0025} bias {bias_vcas 1.491 bias_vgm 0.654}
       vdrv {vdrv_main_dp {1.40 0.50} vdrv_main_dn {1.30 0.70} vdrv_aux_dp {1.20 0.80} vdrv_aux_dn {1.30 0.60}}}
    3 {idrv {idrv_main_p 0.001 idrv_aux_n 0.0045} bias {bias_vcas 1.497 bias_vgm 0.654}}
    4 {idrv {idrv_main_p 0.005 idrv_aux_n 0.005}}
    5 {idrv {idrv_main_p 0.005 idrv_aux_n 0.005}}
    6 {idrv {idrv_main_p 0.005 idrv_aux_n 0.005}}
    7 {idrv {idrv_main_p 0.0059 idrv_aux_n 0.0058}
       vdrv {vdrv_main_dp {1.26 0.02} vdrv_main_dn {1.22 0.02} vdrv_aux_dp {1.08 0.02} vdrv_aux_dn {1.14 0.02}}}
}
set dut_levels [synthetic::levels dut 1 [lreverse $dut_table] $idrv]
set ref_levels [synthetic::levels ref 11 $ref_table]

# expected figures, worked from the tables
set pi [expr {acos(-1)}]
set sat_fraction [expr {2.0 / 3}]
set backoff_fraction [expr {(16.0 + 1.0 / 3 - 6 - 9.2) / 4.4}]
proc row {table index column} {
    set names {pav pout phase de idm ida lag vgm vga vdm vda theta}
    lindex $table $index [lsearch $names $column]
}
proc between {low high fraction} {
    expr {$low + $fraction * ($high - $low)}
}
proc level_efficiencies {table index} {
    global pi
    foreach name {pout de idm ida vdm vda theta} {
        set $name [row $table $index $name]
    }
    set pout_w [expr {1e-3 * pow(10, $pout / 10.0)}]
    set dc_w [expr {$pout_w / ($de / 100.0)}]
    set stage_w [expr {($vdm * $idm * 1e-3 * cos($theta * $pi / 180) + $vda * $ida * 1e-3) / 2}]
    list [expr {100 * $stage_w / $dc_w}] [expr {100 * $pout_w / $stage_w}]
}
# V^2/(2P) of the main, whose port current lags its voltage by theta, and of the aux, in phase
proc rload {table index} {
    global pi
    expr {[row $table $index vdm] / ([row $table $index idm] * 1e-3 * cos([row $table $index theta] * $pi / 180))}
}
proc rload_aux {table index} {
    expr {[row $table $index vda] / ([row $table $index ida] * 1e-3)}
}
proc ireal {table index} {
    global pi
    expr {[row $table $index idm] * cos([row $table $index theta] * $pi / 180)}
}
lassign [level_efficiencies $dut_table 1] device_1 passive_1
lassign [level_efficiencies $dut_table 2] device_2 passive_2
set de_backoff [between 8 18 $backoff_fraction]
set de_ref [between 5 9 [expr {(16.0 + 1.0 / 3 - 6 - 8) / 4.5}]]
set ireal_main_sat [between [ireal $dut_table 4] [ireal $dut_table 5] $sat_fraction]

set expected [dict create \
    psat_dbm 16.333333 pin_sat_dbm -0.666667 gain_ss_db 20.0 \
    de_backoff_pct $de_backoff \
    gain_backoff_db [between 20.2 19.6 $backoff_fraction] \
    de_sat_pct 34.0 \
    idm_sat_ma 22.666667 ida_sat_ma 22.666667 aux_main_ratio_sat 1.0 aux_lag_sat_deg 88.666667 \
    vgm_amp_sat_v 0.283333 vga_amp_sat_v 0.68 gate_ratio_sat 2.4 \
    vdm_amp_sat_v 2.366667 vda_amp_sat_v 1.233333 \
    rload_main_backoff_ohm [between [rload $dut_table 1] [rload $dut_table 2] $backoff_fraction] \
    rload_main_sat_ohm [between [rload $dut_table 4] [rload $dut_table 5] $sat_fraction] \
    rload_aux_backoff_ohm [between [rload_aux $dut_table 1] [rload_aux $dut_table 2] $backoff_fraction] \
    rload_aux_sat_ohm [between [rload_aux $dut_table 4] [rload_aux $dut_table 5] $sat_fraction] \
    ireal_main_sat_ma $ireal_main_sat ireal_aux_sat_ma 22.666667 \
    aux_share_sat [expr {22.666667 / $ireal_main_sat}] \
    device_eff_backoff_pct [between $device_1 $device_2 $backoff_fraction] \
    passive_eff_backoff_pct [between $passive_1 $passive_2 $backoff_fraction] \
    idrv_min_sat_ma 2.5 idrv_min_ratio [expr {2.5 / 6.0}] idrv_max_ratio [expr {9.5 / 6.0}] \
    vdrv_dc_main_v 1.35 vdrv_dc_aux_v 1.25 vdrv_dc_main_quiet_v 1.24 vdrv_dc_aux_quiet_v 1.11 \
    vdrv_min_main_v 0.6 vdrv_min_aux_v 0.4 \
    gain_step_db 0.2 gain_expansion_db 0.2 \
    load_ratio [expr {[between [rload $dut_table 1] [rload $dut_table 2] $backoff_fraction] / [between [rload $dut_table 4] [rload $dut_table 5] $sat_fraction]}] \
    sag_vcas_mv -7.0 sag_vgm_mv 4.0 bias_sag_mv 7.0 \
    gain_ss_ref_db 19.0 gain_expansion_ref_db 0.0 pout_ref_p1db_dbm [expr {-16.0 / 3 + 18}] \
    aux_cost_basis 0 aux_cost_pout_dbm 10.333333 \
    de_backoff_ref_pct $de_ref \
    aux_cost_pts [expr {$de_ref - $de_backoff}]]

set sweep_full [file join $scratch sweep_full]
synthetic::sweep_run $sweep_full [concat $dut_levels $ref_levels]
lassign [run_post sweep.tcl $sweep_full] sweep_status sweep_output sweep_errors

# sweep, normal run

# The table steps 5.2 and 4.4 dB in output over the AM-PM window, too far apart for
# the span to be read, so ampm_deg is the one figure left out.
test sweep-1 {runs cleanly} -body {
    list $sweep_status [regexp {aux-off} $sweep_errors] [regexp -all -inline {\S+ not printed} $sweep_errors]
} -result {0 0 {{ampm_deg not printed}}}

test sweep-1a {sparse levels over the AM-PM window are named} -body {
    regexp {ampm_deg not printed: output steps 5.20 dB at 4.000 dBm} $sweep_errors
} -result 1

set count 0
dict for {name value} $expected {
    incr count
    test sweep-figure-$count "$name has its known value" -body {
        set printed [figures $sweep_output]
        expr {[dict exists $printed $name] ? [dict get $printed $name] : "missing"}
    } -match close -result $value
}

test sweep-2 {no figure beyond those expected} -body {
    lsort [dict keys [figures $sweep_output]]
} -result [lsort [concat [dict keys $expected] settle_db settle_de_pts]]

test sweep-2a {steady levels read as settled} -body {
    set printed [figures $sweep_output]
    list [expr {abs([dict get $printed settle_db]) < 1e-5}] [expr {abs([dict get $printed settle_de_pts]) < 1e-4}]
} -result {1 1}

test sweep-3 {table in the run folder and on stdout as comments} -body {
    set channel [open [file join $sweep_full sweep_table.txt] r]
    set table [split [string trim [read $channel]] \n]
    close $channel
    set comments [lmap line [split $sweep_output \n] {
        if {[string index $line 0] ne "#"} continue
        string range $line 2 end
    }]
    list [llength $table] [expr {$comments eq $table}] [lrange [lindex $table 0] 0 5] \
        [lrange [lindex $table 1] 0 2] [lrange [lindex $table end] 0 2]
} -result {14 1 {kind index pav_dbm vpa_v pout_dbm gain_db} {dut 7 -16.000} {ref 16 0.000}}

test sweep-4 {table values per level} -body {
    set channel [open [file join $sweep_full sweep_table.txt] r]
    set table [split [string trim [read $channel]] \n]
    close $channel
    concat {*}[lmap line [lrange $table 1 3] {lrange $line 4 7}]
} -match close -result {4.0 20.0 4.0 -100.0 9.2 20.2 8.0 -101.0 13.6 19.6 18.0 -103.0}

# sweep without the reference

test sweep-5 {missing ref set drops only the ref figures} -body {
    set directory [file join $scratch sweep_no_ref]
    synthetic::sweep_run $directory $dut_levels
    lassign [run_post sweep.tcl $directory] status output errors
    set printed [figures $output]
    list $status [dict exists $printed psat_dbm] [dict exists $printed de_backoff_ref_pct] \
        [dict exists $printed aux_cost_pts] [regexp {no ref levels} $errors]
} -result {0 1 0 0 1}

test sweep-6 {a reference short of the back-off power is compared at its own 1 dB compression point} -body {
    set directory [file join $scratch sweep_low_ref]
    set low [lmap row $ref_table output {-2.0 3.0 6.0 7.0 7.5 7.8} {lreplace $row 1 1 $output}]
    synthetic::sweep_run $directory [concat $dut_levels [synthetic::levels ref 11 $low]]
    lassign [run_post sweep.tcl $directory] status output errors
    set printed [figures $output]
    list $status [dict exists $printed de_backoff_ref_pct] [regexp {compared at the aux-off reference's 1 dB compression point, 4.500 dBm} $errors] \
        {*}[lmap name {aux_cost_basis aux_cost_pout_dbm pout_ref_p1db_dbm de_ref_p1db_pct de_at_ref_p1db_pct aux_cost_pts} {dict get $printed $name}]
} -match close -result [list 0 0 1 1 4.5 4.5 7.0 [expr {4 + 4 * 0.5 / 5.2}] [expr {3 - 4 * 0.5 / 5.2}]]

test sweep-6a {a reference that reaches back-off only past its own 1 dB point is compared at that point} -body {
    set directory [file join $scratch sweep_overdriven_ref]
    set overdriven [lmap row $ref_table output {3.0 8.0 11.0 12.0 12.5 12.8} {lreplace $row 1 1 $output}]
    synthetic::sweep_run $directory [concat $dut_levels [synthetic::levels ref 11 $overdriven]]
    lassign [run_post sweep.tcl $directory] status output errors
    set printed [figures $output]
    list $status [dict exists $printed de_backoff_ref_pct] [regexp {compared at the aux-off reference's 1 dB compression point, 9.500 dBm} $errors] \
        {*}[lmap name {aux_cost_basis aux_cost_pout_dbm de_ref_p1db_pct de_at_ref_p1db_pct aux_cost_pts} {dict get $printed $name}]
} -match close -result [list 0 0 1 1 9.5 7.0 [expr {8 + 10 * 0.3 / 4.4}] [expr {-1 - 10 * 0.3 / 4.4}]]

test sweep-6d {a reference that reaches back-off below its own 1 dB point is compared at back-off} -body {
    list [dict get [figures $sweep_output] aux_cost_basis] [regexp {compared at the back-off power, 10.333 dBm} $sweep_errors]
} -result {0 1}

test sweep-6b {a reference that neither reaches back-off nor compresses by 1 dB prints no cost, and the rest stands} -body {
    set directory [file join $scratch sweep_weak_ref]
    set weak {
        {-16 1.0 -100 2 5.0 0 0 0.05 0.12 0.5 0.0 0}
        {-11 6.0 -101 5 10.0 0 0 0.09 0.21 1.0 0.0 0}
        { -7 9.8 -102 8 16.0 0 0 0.14 0.33 1.6 0.0 0}
    }
    synthetic::sweep_run $directory [concat $dut_levels [synthetic::levels ref 11 $weak]]
    lassign [run_post sweep.tcl $directory] status output errors
    set printed [figures $output]
    list $status [dict exists $printed psat_dbm] [dict exists $printed gain_expansion_ref_db] \
        {*}[lmap name {aux_cost_pts aux_cost_basis aux_cost_pout_dbm pout_ref_p1db_dbm} {dict exists $printed $name}] \
        [regexp {aux_cost_pts not printed: the aux-off reference reaches neither the back-off power of 10.333 dBm \(at most 9.800 dBm\) nor its own 1 dB compression point} $errors]
} -result {0 1 1 0 0 0 0 1}

test sweep-6c {the reference's expansion is its largest gain over its own lowest level, early or late} -body {
    set result {}
    foreach outputs {{3.0 9.5 13.0 12.0 12.5 12.8} {3.0 8.5 14.2 12.0 12.5 12.8}} {
        set directory [file join $scratch sweep_ref_expansion_[llength $result]]
        set rising [lmap row $ref_table output $outputs {lreplace $row 1 1 $output}]
        synthetic::sweep_run $directory [concat $dut_levels [synthetic::levels ref 11 $rising]]
        lassign [run_post sweep.tcl $directory] status output errors
        set printed [figures $output]
        lappend result $status [dict get $printed gain_ss_ref_db] [dict get $printed gain_expansion_ref_db]
    }
    return $result
} -match close -result {0 19.0 1.5 0 19.0 1.2}

# Loads and shares from a resistor R beside a capacitor C at each drain: the port
# current is V/R sqrt(1 + (wRC)^2) and leads the voltage by atan(wRC).
proc rc_levels {levels main aux} {
    global pi
    set w [expr {2 * $pi * 900e6}]
    set result {}
    foreach level $levels {
        foreach {stage voltage current angle} {main vdm idm theta aux vda ida theta_aux} {
            lassign [dict get [set $stage] [dict get $level index]] resistance capacitance
            set v [dict get $level $voltage]
            if {$resistance eq "inf"} {
                dict set level $current [expr {1e3 * $w * $capacitance * $v}]
                dict set level $angle -90.0
            } else {
                set x [expr {$w * $resistance * $capacitance}]
                dict set level $current [expr {1e3 * $v / $resistance * sqrt(1 + $x * $x)}]
                dict set level $angle [expr {-atan($x) * 180 / $pi}]
            }
        }
        lappend result $level
    }
    return $result
}

proc every_level {resistance capacitance} {
    set result {}
    for {set index 1} {$index <= 7} {incr index} {
        lappend result $index [list $resistance $capacitance]
    }
    return $result
}

proc load_case {name main aux {extra {}}} {
    global scratch dut_levels ref_levels
    set directory [file join $scratch loads_$name]
    synthetic::sweep_run $directory [concat [rc_levels $dut_levels $main $aux] $ref_levels]
    lassign [run_post sweep.tcl $directory] status output errors
    set printed [figures $output]
    set result [list $status]
    foreach figure {rload_main_backoff_ohm rload_main_sat_ohm rload_aux_sat_ohm load_ratio aux_share_sat} {
        lappend result [expr {[dict exists $printed $figure] ? [dict get $printed $figure] : "missing"}]
    }
    return $result
}

# the drains at psat, two thirds of the way from -2 to 0 dBm
set share_sat [expr {(1.233333 / 80) / (2.366667 / 150)}]

test loads-1 {a resistor with a capacitor beside it reads the resistor, whatever the capacitor on either drain} -body {
    set result {}
    foreach {main_c aux_c} {0 0  0.5e-12 0  2e-12 0  0 0.64e-12  1e-12 3e-12} {
        lappend result {*}[load_case c_[llength $result] [every_level 150 $main_c] [every_level 80 $aux_c]]
    }
    return $result
} -match close -result [concat {*}[lrepeat 5 [list 0 150 150 80 1 $share_sat]]]

test loads-2 {the port-current ratio moves with a capacitor where the share does not} -body {
    set result {}
    foreach aux_c {0 1e-12} {
        set directory [file join $scratch loads_port_$aux_c]
        synthetic::sweep_run $directory [concat [rc_levels $dut_levels [every_level 150 0] [every_level 80 $aux_c]] $ref_levels]
        lassign [run_post sweep.tcl $directory] status output errors
        lappend result [dict get [figures $output] aux_main_ratio_sat]
    }
    set w [expr {2 * acos(-1) * 900e6}]
    expr {abs([lindex $result 1] / [lindex $result 0] - hypot(1, $w * 80 * 1e-12)) < 1e-3}
} -result 1

test loads-3 {twice the current at the same voltage reads half the load and twice the share} -body {
    concat [load_case double_main [every_level 75 0] [every_level 80 0]] \
        [load_case double_aux [every_level 150 0] [every_level 40 0]]
} -match close -result [list 0 75 75 80 1 [expr {$share_sat / 2}] 0 150 150 40 1 [expr {$share_sat * 2}]]

test loads-4 {an aux with only capacitor current reads a share below 0.05, though its port current is large} -body {
    set directory [file join $scratch loads_aux_off]
    synthetic::sweep_run $directory [concat [rc_levels $dut_levels [every_level 150 0.52e-12] [every_level inf 0.64e-12]] $ref_levels]
    lassign [run_post sweep.tcl $directory] status output errors
    set printed [figures $output]
    list $status [expr {abs([dict get $printed aux_share_sat]) < 0.05}] [expr {[dict get $printed aux_main_ratio_sat] > 0.25}]
} -result {0 1 1}

test loads-5 {a stage whose power is zero or negative prints no load at those levels, and its share still stands} -body {
    set levels {}
    foreach level $dut_levels {
        if {[dict get $level index] in {5 6}} {
            dict set level theta_aux 100.0
            dict set level theta 95.0
        }
        lappend levels $level
    }
    set directory [file join $scratch loads_no_power]
    synthetic::sweep_run $directory [concat $levels $ref_levels]
    set path [file join $directory dut_7.txt]
    set lines [split [string trim [read_file $path]] \n]
    set column [lsearch -exact [lindex $lines 0] vdm_d]
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        puts $channel [lreplace $line $column $column 0.0]
    }
    close $channel
    lassign [run_post sweep.tcl $directory] status output errors
    set printed [figures $output]
    set table [split [string trim [read_file [file join $directory sweep_table.txt]]] \n]
    set fields {}
    foreach line [lrange $table 1 3] {
        foreach column {rload_ohm rload_aux_ohm} {
            lappend fields [lindex $line [lsearch -exact [lindex $table 0] $column]]
        }
    }
    set ireal [lindex [lindex $table 2] [lsearch -exact [lindex $table 0] ireal_aux_ma]]
    set quiet [lindex [lindex $table 1] [lsearch -exact [lindex $table 0] ireal_main_ma]]
    list $status $fields [expr {$ireal < 0}] $quiet \
        {*}[lmap name {rload_main_backoff_ohm rload_aux_backoff_ohm load_ratio rload_main_sat_ohm rload_aux_sat_ohm aux_share_sat} {dict exists $printed $name}] \
        [regexp {rload_main_backoff_ohm not printed} $errors] [regexp {rload_aux_backoff_ohm not printed} $errors]
} -result {0 {- 20.00 - - - -} 1 - 0 0 0 1 1 1 1 1}

# sweep faults, each must fail with a message and no figures

proc sweep_fault {name change} {
    global scratch dut_levels ref_levels
    set directory [file join $scratch fault_$name]
    synthetic::sweep_run $directory [concat $dut_levels $ref_levels]
    uplevel 1 [list set directory $directory]
    uplevel 1 $change
    lassign [run_post sweep.tcl $directory] status output errors
    list [expr {$status != 0}] [regexp -line {^\S+ = } $output] [string match sweep:* $errors] \
        [string trim $errors]
}

proc rewrite {path map} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map $map $text]
    close $channel
}

proc drop_columns {path pattern} {
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set keep [lsearch -all -not -glob [lindex $lines 0] $pattern]
    set channel [open $path w]
    foreach line $lines {
        puts $channel [join [lmap column $keep {lindex $line $column}]]
    }
    close $channel
}

proc replace_field {path name row text} {
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set column [lsearch -exact [lindex $lines 0] $name]
    lset lines $row [lreplace [lindex $lines $row] $column $column $text]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc truncate_rows {path keep} {
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 $keep] \n]
    close $channel
}

foreach {name change pattern} {
    no_folder       {file delete -force $directory}                                 {*SIGNOFF_DIR*}
    no_levels       {file delete [file join $directory levels.txt]}                 {*levels.txt: no such file}
    empty_levels    {close [open [file join $directory levels.txt] w]}             {*no dut levels}
    no_level_file   {file delete [file join $directory dut_4.txt]}                 {*dut_4.txt: no such file}
    empty_level     {close [open [file join $directory dut_2.txt] w]}              {*dut_2.txt: empty file}
    no_column       {rewrite [file join $directory dut_3.txt] {" vout " " vx   "}} {*no column vout}
    no_port_current {drop_columns [file join $directory dut_3.txt] ida_d}          {*no column ida_d}
    no_main_drain   {drop_columns [file join $directory ref_12.txt] vdm_d}         {*no column vdm_d}
    not_numeric     {rewrite [file join $directory dut_5.txt] {e-01 e-0x}}         {*is not a number}
    time_backwards  {rewrite [file join $directory ref_12.txt] {" 1.00000000e-11 " " 3.00000000e-11 "}} {*time is not increasing*}
    few_cycles      {truncate_rows [file join $directory dut_6.txt] 400}           {*5 whole cycles asked for}
    short_line      {rewrite [file join $directory levels.txt] {"dut 4 -4.000000 1.600" "dut 4 -4.000000"}} {*expected KIND INDEX PAV_DBM VPA CHECK_NS}
    bad_kind        {rewrite [file join $directory levels.txt] {"ref 12" "aux 12"}} {*neither dut nor ref}
    same_drive      {rewrite [file join $directory levels.txt] {"dut 4 -4.000000" "dut 4 -2.000000"}} {*not increasing*}
    bad_supply      {rewrite [file join $directory levels.txt] {"dut 4 -4.000000 1.600" "dut 4 -4.000000 0"}} {*not positive}
    bad_check       {rewrite [file join $directory levels.txt] {"dut 4 -4.000000 1.600 6.000" "dut 4 -4.000000 1.600 -6"}} {*settling check of -6 ns is negative}
    long_check      {rewrite [file join $directory levels.txt] {"dut 4 -4.000000 1.600 6.000" "dut 4 -4.000000 1.600 20"}} {*nothing 20 ns before the last sample}
    idrv_one_device {drop_columns [file join $directory dut_2.txt] idrv_aux_n}    {*dut level 2 near the psat drive has no column idrv_aux_n}
    vdrv_one_drain  {drop_columns [file join $directory dut_2.txt] vdrv_aux_dn}   {*dut level 2 has drain columns*}
    vdrv_quiet_drain {drop_columns [file join $directory dut_7.txt] vdrv_main_dp} {*dut level 7 has drain columns*}
    vdrv_bad_name   {rewrite [file join $directory dut_5.txt] {vdrv_main_dn vdrv_mian_dn}} {*column vdrv_mian_dn is none of*}
    vdrv_garbled    {replace_field [file join $directory dut_2.txt] vdrv_main_dp 3 1.2.5} {*is not a number}
} {
    test sweep-fault-$name "sweep fails on $name" -body {
        sweep_fault $name $change
    } -match glob -result [list 1 0 1 $pattern]
}

test sweep-7 {settling figures are the largest change over 6 ns, in either direction} -body {
    set directory [file join $scratch sweep_settle]
    set early [dict create]
    foreach level $dut_levels {
        switch -- [dict get $level index] {
            3 { dict set level early_pout [expr {[dict get $level pout] - 0.1}] }
            5 { dict set level early_pout [expr {[dict get $level pout] + 0.05}] }
        }
        lappend early $level
    }
    synthetic::sweep_run $directory [concat $early $ref_levels]
    lassign [run_post sweep.tcl $directory] status output errors
    set printed [figures $output]
    list $status [dict get $printed settle_db] [dict get $printed settle_de_pts] [dict get $printed psat_dbm]
} -match close -result [list 0 0.1 [expr {30 * (1 - pow(10, -0.01))}] 16.333333]

test sweep-8 {an unsettled reference level counts in the settling figure} -body {
    set directory [file join $scratch sweep_settle_ref]
    set early {}
    foreach level $ref_levels {
        if {[dict get $level index] == 13} {
            dict set level early_pout [expr {[dict get $level pout] + 0.2}]
        }
        lappend early $level
    }
    synthetic::sweep_run $directory [concat $dut_levels $early]
    lassign [run_post sweep.tcl $directory] status output errors
    list $status [dict get [figures $output] settle_db]
} -match close -result {0 0.2}

test sweep-8a {a level without a settling window is left out of the settling figure} -body {
    set directory [file join $scratch sweep_settle_some]
    set early {}
    foreach level $dut_levels {
        switch -- [dict get $level index] {
            3 { dict set level early_pout [expr {[dict get $level pout] - 0.1}] }
            5 { dict set level early_pout [expr {[dict get $level pout] + 0.05}] }
        }
        lappend early $level
    }
    synthetic::sweep_run $directory [concat $early $ref_levels]
    rewrite [file join $directory levels.txt] {"dut 3 -2.000000 1.600 6.000" "dut 3 -2.000000 1.600 0.000"}
    lassign [run_post sweep.tcl $directory] status output errors
    set table [split [string trim [read_file [file join $directory sweep_table.txt]]] \n]
    set column [lsearch -exact [lindex $table 0] settle_db]
    set fields [lmap line [lrange $table 1 end] {lindex $line $column}]
    list $status [dict get [figures $output] settle_db] [llength [lsearch -all -exact $fields -]]
} -match close -result {0 0.05 1}

test sweep-8b {with no settling window at all the settling figures are left out and noted} -body {
    set directory [file join $scratch sweep_settle_none]
    synthetic::sweep_run $directory [concat $dut_levels $ref_levels]
    set channel [open [file join $directory levels.txt] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $directory levels.txt] w]
    puts -nonewline $channel [regsub -all -line { 6\.000$} $text { 0}]
    close $channel
    lassign [run_post sweep.tcl $directory] status output errors
    set printed [figures $output]
    list $status [dict exists $printed psat_dbm] [dict exists $printed de_backoff_pct] [dict exists $printed settle_db] \
        [dict exists $printed settle_de_pts] [regexp {settle_db and settle_de_pts not printed: no level has a settling window} $errors]
} -result {0 1 1 0 0 1}

test sweep-9 {gain expansion is the largest rise over the small-signal gain, and 0 when the gain only falls} -body {
    set rising [lmap row $dut_table output {4.0 9.2 15.5 18.0 18.0 17.5 18.5} {lreplace $row 1 1 $output}]
    set falling [lreplace $dut_table 1 1 [lreplace [lindex $dut_table 1] 1 1 8.9]]
    set result {}
    foreach name {rising falling} {
        set directory [file join $scratch sweep_$name]
        synthetic::sweep_run $directory [synthetic::levels dut 1 [lreverse [set $name]] $idrv]
        lassign [run_post sweep.tcl $directory] status output errors
        lappend result $status [dict get [figures $output] gain_expansion_db]
    }
    return $result
} -match close -result {0 2.0 0 0}

test sweep-10 {driver current ratios take each device against its own quiescent mean, in either order} -body {
    set result {}
    foreach {quiet loud} {
        {idrv_main_p {0.0079 0.008} idrv_aux_n {0.0049 0.005}} {idrv_main_p {0.002 0.006} idrv_aux_n {0.003 0.006}}
        {idrv_main_p {0.0049 0.005} idrv_aux_n {0.0079 0.008}} {idrv_main_p {0.001 0.006} idrv_aux_n {0.002 0.006}}
    } {
        set extra $idrv
        dict set extra 7 idrv $quiet
        dict set extra 2 idrv $loud
        set directory [file join $scratch sweep_idrv_[llength $result]]
        synthetic::sweep_run $directory [synthetic::levels dut 1 [lreverse $dut_table] $extra]
        lassign [run_post sweep.tcl $directory] status output errors
        set printed [figures $output]
        lappend result $status [dict get $printed idrv_max_ratio] [dict get $printed idrv_min_ratio]
    }
    return $result
} -match close -result {0 1.8 0.25 0 2.2 0.2}

test sweep-11 {driver drain figures follow the values when the low sides swap} -body {
    set extra $idrv
    dict set extra 2 vdrv {vdrv_main_dp {1.30 0.75} vdrv_main_dn {1.42 0.40} vdrv_aux_dp {1.24 0.30} vdrv_aux_dn {1.18 0.83}}
    set directory [file join $scratch sweep_vdrv]
    synthetic::sweep_run $directory [synthetic::levels dut 1 [lreverse $dut_table] $extra]
    lassign [run_post sweep.tcl $directory] status output errors
    set printed [figures $output]
    list $status {*}[lmap name {vdrv_min_main_v vdrv_min_aux_v vdrv_dc_main_v vdrv_dc_aux_v} {dict get $printed $name}]
} -match close -result {0 0.55 0.35 1.36 1.21}

test sweep-12 {a run without driver columns notes the figures it leaves out and prints the rest} -body {
    set result {}
    foreach pattern {vdrv_* idrv_*} {
        set directory [file join $scratch sweep_no_[string range $pattern 0 3]]
        synthetic::sweep_run $directory [concat $dut_levels $ref_levels]
        foreach path [glob -directory $directory dut_*.txt ref_*.txt] {
            drop_columns $path $pattern
        }
        lassign [run_post sweep.tcl $directory] status output errors
        set printed [figures $output]
        lappend result $status [dict exists $printed psat_dbm] [dict exists $printed idrv_max_ratio] \
            [dict exists $printed vdrv_min_main_v] [regexp -all {not printed: no [iv]drv_\* columns} $errors]
    }
    return $result
} -result {0 1 1 0 1 0 1 0 1 1}

test sweep-fault-no_compression {sweep that never compresses fails} -body {
    set directory [file join $scratch fault_no_compression]
    synthetic::sweep_run $directory [synthetic::levels dut 1 [lrange $dut_table 0 3]]
    lassign [run_post sweep.tcl $directory] status output errors
    list [expr {$status != 0}] [regexp -line {^\S+ = } $output] [string trim $errors]
} -match glob -result {1 0 {*never falls 3 dB*}}

test sweep-fault-backoff_range {back-off below the sweep fails} -body {
    set directory [file join $scratch fault_backoff_range]
    synthetic::sweep_run $directory [synthetic::levels dut 1 [lrange $dut_table 2 end]]
    lassign [run_post sweep.tcl $directory] status output errors
    list [expr {$status != 0}] [regexp -line {^\S+ = } $output] [string trim $errors]
} -match glob -result {1 0 {*outside the swept range}}

test sweep-fault-no_env {no SIGNOFF_DIR fails} -body {
    lassign [run_post sweep.tcl ""] status output errors
    list [expr {$status != 0}] $output [string trim $errors]
} -result {1 {} {sweep: SIGNOFF_DIR does not name a run folder}}

# verdict of make sweep on signoff's output

proc verdict_case {name change} {
    global scratch cases root
    set directory [file join $scratch verdict_$name]
    foreach corner {tt tt_vpa_1.6} {
        file mkdir [file join $directory runs $corner]
        set channel [open [file join $directory runs $corner sweep_table.txt] w]
        puts $channel "kind index pav_dbm\ndut 0 -38.000 $corner"
        close $channel
    }
    file copy [file join $cases sweep_log.txt] [file join $directory log.txt]
    file copy [file join $cases sweep_pending.txt] [file join $directory pending.txt]
    set log [file join $directory log.txt]
    set pending [file join $directory pending.txt]
    eval $change
    set status [catch {exec [info nameofexecutable] [file join $root scripts sweep_verdict.tcl] \
        $log $pending [file join $directory runs] tt 2> [file join $directory errors.txt]} output]
    list $status $output [string trim [read_file [file join $directory errors.txt]]]
}

test verdict-1 {rows missed only where pending pass, and the table and rows are printed} -body {
    lassign [verdict_case pass {}] status output errors
    set lines [split $output \n]
    list $status [lindex $lines 1] [llength [lsearch -all $lines {row *}]] $errors
} -result {0 {dut 0 -38.000 tt} 6 {}}

foreach {name change pattern} {
    not_pending   {rewrite $pending {angdor:spec:load_ratio nothing}}                          {*row load_ratio is missed and not on*}
    not_measured  {rewrite $log {"row bias_sag, met on the schematic: 8.15328 mV (at most 10) at tt" "row bias_sag, not measured: the bench printed no bias_sag_mv"}} {*row bias_sag is not measured and not on*}
    run_fault     {rewrite $log {"sweep tt: psat_dbm=16.782," "sweep tt: ngspice stopped with an error; see run.log"}} {*a run failed: sweep tt: ngspice*}
    runs_failed   {rewrite $log {"sweep tt: psat_dbm=16.782," "sweep tt: 1 of 3 runs failed: psat_dbm=16.782,"}} {*a run failed*}
    no_table      {file delete [file join $directory runs tt_vpa_1.6 sweep_table.txt]}      {*no sweep_table.txt in *tt_vpa_1.6}
    no_runs       {file delete -force [file join $directory runs]}                           {*no run folder in*}
    no_rows       {close [open $log w]}                                                      {*signoff printed no rows}
    no_log        {file delete $log}                                                         {*log.txt: no such file}
    no_pending    {file delete $pending}                                                     {*pending.txt: no such file}
} {
    test verdict-fault-$name "make sweep fails on $name" -body {
        lassign [verdict_case $name $change] status output errors
        list $status $errors
    } -match glob -result [list 1 $pattern]
}

# stress

set core_high {core_m1 {{0.8 1.0 0.0} {0.5 0.5 180.0} {0.3 0.0 0.0} {0.3 0.0 0.0}}}
set core_low  {core_m2 {{0.6 0.6 0.0} {0.5 0.3 180.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}}
set casc_high {casc_m1 {{2.5 2.4 0.0} {1.5 0.0 0.0} {0.5 0.4 180.0} {0.0 0.0 0.0}}}
set casc_low  {casc_m2 {{2.0 1.0 0.0} {1.5 0.0 0.0} {0.3 0.0 0.0} {0.0 0.0 0.0}}}

proc stress_case {name devices} {
    global scratch
    set directory [file join $scratch stress_$name]
    synthetic::stress_run $directory $devices
    return $directory
}

test stress-1 {worst of each group} -body {
    lassign [run_post stress.tcl [stress_case order1 [concat $core_high $core_low $casc_low $casc_high]]] status output errors
    list $status [dict get [figures $output] vpeak_core_v] [dict get [figures $output] vpeak_cascode_v]
} -match close -result {0 1.8 4.9}

test stress-2 {same answer with the devices in the other order} -body {
    lassign [run_post stress.tcl [stress_case order2 [concat $casc_high $casc_low $core_low $core_high]]] status output errors
    list $status [dict get [figures $output] vpeak_core_v] [dict get [figures $output] vpeak_cascode_v]
} -match close -result {0 1.8 4.9}

test stress-3 {worst device is named on stderr} -body {
    lassign [run_post stress.tcl [stress_case names1 [concat $core_low $core_high $casc_high $casc_low]]] status output errors
    list [regexp {worst core_ device is core_m1 } $errors] [regexp {worst casc_ device is casc_m1 } $errors]
} -result {1 1}

test stress-4 {worst follows the values when names swap} -body {
    set swapped [string map {core_m1 core_m2 core_m2 core_m1 casc_m1 casc_m2 casc_m2 casc_m1} \
        [concat $core_high $core_low $casc_high $casc_low]]
    lassign [run_post stress.tcl [stress_case names2 $swapped]] status output errors
    list [regexp {worst core_ device is core_m2 } $errors] [regexp {worst casc_ device is casc_m2 } $errors]
} -result {1 1}

test stress-5 {hierarchical device names as the stress bench writes them} -body {
    set devices [string map {core_m1 core_xbias.xinn core_m2 core_xdrvm.xsw casc_m1 casc_xmain.xcan casc_m2 casc_xbias.xcd} \
        [concat $core_low $core_high $casc_low $casc_high]]
    lassign [run_post stress.tcl [stress_case hierarchy $devices]] status output errors
    list $status [dict get [figures $output] vpeak_core_v] [dict get [figures $output] vpeak_cascode_v] \
        [regexp {worst core_ device is core_xbias.xinn } $errors] [regexp {worst casc_ device is casc_xmain.xcan } $errors]
} -match close -result {0 1.8 4.9 1 1}

foreach {name devices change pattern} {
    no_file      {}                                   {file delete [file join $directory stress.txt]} {*stress.txt: no such file}
    no_cascode   {$core_high $core_low}               {}                                             {*no casc_ devices}
    no_core      {$casc_high}                         {}                                             {*no core_ devices}
    bad_prefix   {thin_m1 {{0 1 0} {0 0 0} {0 0 0} {0 0 0}} $core_high $casc_high} {}              {*thin_m1 is neither core_ nor casc_}
    no_terminal  {$core_high $casc_high}              {rewrite [file join $directory stress.txt] {core_m1.b core_m1.x}} {*core_m1.x is not DEVICE.d*}
    not_numeric  {$core_high $casc_high}              {rewrite [file join $directory stress.txt] {e-01 e-0x}} {*is not a number}
} {
    test stress-fault-$name "stress fails on $name" -body {
        set directory [stress_case fault_$name [subst $devices]]
        if {$devices eq ""} {
            file mkdir $directory
            close [open [file join $directory stress.txt] w]
        }
        eval $change
        lassign [run_post stress.tcl $directory] status output errors
        list [expr {$status != 0}] [regexp -line {^\S+ = } $output] [string trim $errors]
    } -match glob -result [list 1 0 $pattern]
}

# command-line fundamental

set tone_path [tone_file cli.txt {vout {0.1 0.75 -35.0 0.1} ipa {0.042 0.01 10.0}}]

test fundamental-cli-1 {amplitude and phase} -body {
    set output [exec [info nameofexecutable] [file join $root meas fundamental.tcl] $tone_path vout]
    set printed [figures $output]
    list [dict get $printed vout_amp] [dict get $printed vout_phase_deg]
} -match near -result {0.75 -35.0}

test fundamental-cli-2 {mean over given cycles} -body {
    set printed [figures [exec [info nameofexecutable] [file join $root meas fundamental.tcl] --mean $tone_path ipa 3]]
    list [dict keys $printed] [dict get $printed ipa_mean]
} -result {ipa_mean 0.0420000006}

test fundamental-cli-3 {other fundamental picks the third harmonic} -body {
    set printed [figures [exec [info nameofexecutable] [file join $root meas fundamental.tcl] --f0 2.7e9 $tone_path vout 15]]
    list [dict get $printed vout_amp] [dict get $printed vout_phase_deg]
} -match near -result [list 0.1 [expr {0.7 * 180 / acos(-1)}]]

foreach {name arguments pattern} {
    no_file      {nofile.txt vout}     {*no such file}
    no_column    {$tone_path vx}       {*no column vx}
    few_cycles   {$tone_path vout 9}   {*9 whole cycles asked for}
    garbled      {$cases/nan.txt vout} {*is not a number}
    no_arguments {}                    {usage:*}
    bad_option   {--rms $tone_path vout} {usage:*}
} {
    test fundamental-cli-fault-$name "fundamental fails on $name" -body {
        set status [catch {exec [info nameofexecutable] [file join $root meas fundamental.tcl] {*}[subst $arguments]} output]
        list $status [regexp -line {^\S+ = } $output] [string match $pattern $output]
    } -result {1 0 1}
}

file delete -force $scratch
cleanupTests
