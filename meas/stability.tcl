set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here kick.tcl]

# Every probe under every condition must have been kicked. The driven responses are the
# kicked macro less its twin, read against the previous cycle of the drive. The quiet
# ones are the kicked macro alone, and the twin, never kicked, must stay at rest there.
set conditions {quiet 0 backoff 1 psat 1}
set probes {drain_main drain_aux gate_main gate_aux cascode core odd}

proc main {} {
    global conditions probes
    set folder [meas::run_folder]
    set kicks [meas::read_kicks [file join $folder kicks.txt]]

    set lines {}
    set worst {}
    set idle_worst {}
    foreach {condition driven} $conditions {
        if {![dict exists $kicks $condition]} {
            meas::fail "kicks.txt: no kicks under $condition"
        }
        set period [expr {$driven ? 1.0 / $meas::f0 : 0}]
        set data [meas::read_data [file join $folder kick_$condition.txt]]
        foreach probe $probes {
            if {![dict exists $kicks $condition $probe]} {
                meas::fail "kicks.txt: $probe not kicked under $condition"
            }
            set time [dict get $kicks $condition $probe]
            lassign [meas::kick_decay $data $probe $time $period] peak late ratio
            lappend lines "kick_${probe}_$condition = [format %.6g $ratio]"
            puts stderr "stability: $probe $condition first peak [format %.4g $peak] V, 20 ns on [format %.4g $late] V"
            if {$worst eq "" || $ratio > [lindex $worst 0]} {
                set worst [list $ratio $probe $condition]
            }
            if {!$driven} {
                set swing [meas::swing $data ref_$probe]
                set idle [expr {$swing / $peak}]
                puts stderr "stability: $probe twin moves [format %.4g $swing] V at rest"
                if {$idle_worst eq "" || $idle > [lindex $idle_worst 0]} {
                    set idle_worst [list $idle $probe]
                }
            }
        }
        if {!$driven} {
            lappend lines "idle_$condition = [format %.6g [lindex $idle_worst 0]]"
            if {[lindex $idle_worst 0] > [lindex $worst 0]} {
                set worst [list [lindex $idle_worst 0] "[lindex $idle_worst 1] twin" $condition]
            }
        }
    }
    dict for {condition kicked} $kicks {
        if {![dict exists $conditions $condition]} {
            meas::fail "kicks.txt: unknown condition $condition"
        }
        dict for {probe time} $kicked {
            if {$probe ni $probes} {
                meas::fail "kicks.txt: unknown probe $probe"
            }
        }
    }
    lappend lines "kick_worst = [format %.6g [lindex $worst 0]]"
    puts stderr "stability: worst kick is [lindex $worst 1] under [lindex $worst 2]"
    puts [join $lines \n]
}

if {[catch main message]} {
    puts stderr "stability: $message"
    exit 1
}
