namespace eval synthetic {
    variable pi [expr {acos(-1)}]
    variable f0 900e6
}

proc synthetic::write_table {path names columns} {
    set channel [open $path w]
    # as ngspice's wrdata writes it: names padded to 15, a long name followed by one space
    puts -nonewline $channel " "
    foreach name $names {
        puts -nonewline $channel [format "%-15s" $name]
        if {[string length $name] >= 15} {
            puts -nonewline $channel " "
        }
    }
    puts $channel ""
    set count [llength [lindex $columns 0]]
    for {set k 0} {$k < $count} {incr k} {
        foreach values $columns {
            puts -nonewline $channel [format "% .8e " [lindex $values $k]]
        }
        puts $channel ""
    }
    close $channel
}

proc synthetic::times {step stop} {
    set result {}
    set count [expr {int(ceil($stop / $step - 1e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$k * $step}]
    }
    return $result
}

# offset + amplitude cos(w t + phase), with a third harmonic that whole cycles must reject
proc synthetic::tone {time offset amplitude phase {harmonic 0.0}} {
    variable pi
    variable f0
    set w [expr {2 * $pi * $f0}]
    set radians [expr {$phase * $pi / 180}]
    set result {}
    foreach t $time {
        lappend result [expr {$offset + $amplitude * cos($w * $t + $radians)
                              + $harmonic * cos(3 * $w * $t + 0.7)}]
    }
    return $result
}

# one level of the sweep bench: fundamentals and supply current chosen to give the
# requested output power, phase and drain efficiency; with early_pout the output
# steps to its final amplitude between the two settling windows
proc synthetic::sweep_level {path level {cycles 12} {step 10e-12}} {
    variable f0
    set time [times $step [expr {$cycles / $f0}]]
    set resistance 50.0
    set vin_phase 170.0
    set pav_w [expr {1e-3 * pow(10, [dict get $level pav] / 10.0)}]
    set pout_w [expr {1e-3 * pow(10, [dict get $level pout] / 10.0)}]
    set source [expr {sqrt(8 * $resistance * $pav_w)}]
    set output [expr {sqrt(2 * $resistance * $pout_w)}]
    set supply [expr {$pout_w / ([dict get $level vpa] * [dict get $level de] / 100.0)}]
    set idm_phase -150.0
    set ida_phase [expr {$idm_phase - [dict get $level lag]}]
    set theta_aux [expr {[dict exists $level theta_aux] ? [dict get $level theta_aux] : 0.0}]

    set vout [tone $time 0.0 $output [expr {$vin_phase + [dict get $level phase]}] [expr {0.05 * $output}]]
    if {[dict exists $level early_pout]} {
        set early [expr {sqrt(2 * $resistance * 1e-3 * pow(10, [dict get $level early_pout] / 10.0))}]
        set before [tone $time 0.0 $early [expr {$vin_phase + [dict get $level phase]}] [expr {0.05 * $early}]]
        set switch [expr {[lindex $time end] - ([dict get $level check] - 0.3) * 1e-9}]
        set vout [lmap t $time a $before b $vout {expr {$t < $switch ? $a : $b}}]
    }

    set names {time vin vout ipa vgm_d vga_d vdm_d vda_d idm_d ida_d}
    set columns [list $time \
        [tone $time 0.0 $source $vin_phase] \
        $vout \
        [tone $time $supply [expr {0.8 * $supply}] 20.0 [expr {0.4 * $supply}]] \
        [tone $time 0.0 [dict get $level vgm] 30.0] \
        [tone $time 0.0 [dict get $level vga] -60.0] \
        [tone $time 0.0 [dict get $level vdm] [expr {$idm_phase + [dict get $level theta]}] 0.1] \
        [tone $time 0.0 [dict get $level vda] [expr {$ida_phase + $theta_aux}] 0.1] \
        [tone $time 0.01 [expr {1e-3 * [dict get $level idm]}] $idm_phase 0.002] \
        [tone $time 0.01 [expr {1e-3 * [dict get $level ida]}] $ida_phase 0.002]]
    set bias [dict create bias_vcas 1.5 bias_vgm 0.65]
    if {[dict exists $level bias]} {
        set bias [dict merge $bias [dict get $level bias]]
    }
    dict for {name value} $bias {
        lappend names $name
        lappend columns [tone $time $value 0.002 45.0]
    }
    if {[dict exists $level idrv]} {
        foreach {name current} [dict get $level idrv] {
            lassign $current least mean
            if {$mean eq ""} {
                set mean 6e-3
            }
            lappend names $name
            lappend columns [tone $time $mean [expr {$mean - $least}] 0.0]
        }
    }
    set drains [dict create vdrv_main_dp {1.26 0.05} vdrv_main_dn {1.26 0.05} \
        vdrv_aux_dp {1.12 0.05} vdrv_aux_dn {1.12 0.05}]
    if {[dict exists $level vdrv]} {
        set drains [dict merge $drains [dict get $level vdrv]]
    }
    dict for {name wave} $drains {
        lappend names $name
        lappend columns [tone $time {*}$wave 120.0]
    }
    write_table $path $names $columns
}

# levels is a list of dicts: kind index pav vpa check pout phase de idm ida lag vgm vga vdm vda theta
# ?theta_aux? ?idrv? ?bias? ?vdrv? ?early_pout?; theta and theta_aux are each drain voltage's lead
# on its port current, an idrv value is its least current or {least mean}, and a vdrv value is
# {mean amplitude}
proc synthetic::sweep_run {directory levels} {
    file mkdir $directory
    set channel [open [file join $directory levels.txt] w]
    foreach level $levels {
        puts $channel [format "%s %d %.6f %.3f %.3f" [dict get $level kind] [dict get $level index] \
            [dict get $level pav] [dict get $level vpa] [dict get $level check]]
        sweep_level [file join $directory [dict get $level kind]_[dict get $level index].txt] $level
    }
    close $channel
}

# a table row per level: pav pout phase de idm ida lag vgm vga vdm vda theta
proc synthetic::levels {kind first_index table {extra {}}} {
    set result {}
    set index $first_index
    foreach row $table {
        set level [dict create kind $kind index $index vpa 1.6 check 6.0]
        foreach name {pav pout phase de idm ida lag vgm vga vdm vda theta} value $row {
            dict set level $name $value
        }
        if {[dict exists $extra $index]} {
            set level [dict merge $level [dict get $extra $index]]
        }
        lappend result $level
        incr index
    }
    return $result
}

# stress bench: each device is {name {d g s b}} where each terminal is {offset amplitude phase}
proc synthetic::stress_run {directory devices {cycles 3}} {
    variable f0
    file mkdir $directory
    set time [times [expr {1 / ($f0 * 100)}] [expr {$cycles / $f0}]]
    set names {time}
    set columns [list $time]
    foreach {device terminals} $devices {
        foreach terminal {d g s b} wave $terminals {
            lappend names $device.$terminal
            lappend columns [tone $time {*}$wave]
        }
    }
    write_table [file join $directory stress.txt] $names $columns
}
