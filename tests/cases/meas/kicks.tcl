namespace eval kicks {
    variable pi [expr {acos(-1)}]
}

# a kick response: nothing before start, then amplitude exp(-t / tau) sin(2 pi f t);
# a negative tau grows
proc kicks::ring {time start amplitude tau frequency} {
    variable pi
    set result {}
    foreach t $time {
        if {$t < $start} {
            lappend result 0.0
        } else {
            set elapsed [expr {$t - $start}]
            lappend result [expr {$amplitude * exp(-$elapsed / $tau) * sin(2 * $pi * $frequency * $elapsed)}]
        }
    }
    return $result
}

proc kicks::add {args} {
    set result {}
    foreach values [lindex $args 0] {
        lappend result 0.0
    }
    foreach values $args {
        set sum {}
        foreach a $result b $values {
            lappend sum [expr {$a + $b}]
        }
        set result $sum
    }
    return $result
}

proc kicks::constant {time value} {
    lmap t $time {set value}
}

# a run folder as the stability deck leaves it, every probe ringing with its own decay,
# sampled 56 times a cycle of the drive; at rest the twin carries a tone of amplitude idle
proc kicks::run_folder {directory responses {idle 0.0} {step 19.8412698e-12}} {
    file mkdir $directory
    set schedule [open [file join $directory kicks.txt] w]
    puts $schedule "condition probe time"
    dict for {condition probes} $responses {
        set start [expr {$condition eq "quiet" ? 5e-9 : 40e-9}]
        set stop [expr {$start + 7 * 25e-9}]
        set time [synthetic::times $step $stop]
        set names {time}
        set columns [list $time]
        set index 0
        dict for {probe tau} $probes {
            set kicked [expr {$start + $index * 25e-9}]
            puts $schedule "$condition $probe $kicked"
            set wave [ring $time $kicked 0.05 $tau 1.35e9]
            if {$condition ne "quiet"} {
                set wave [add $wave [synthetic::tone $time 0.0 1.0 30.0 0.2]]
            }
            lappend names $probe
            lappend columns $wave
            incr index
        }
        if {$condition eq "quiet"} {
            dict for {probe tau} $probes {
                lappend names ref_$probe
                lappend columns [add [constant $time 0.9] [ring $time 0.0 $idle 1.0 2e9]]
            }
        }
        synthetic::write_table [file join $directory kick_$condition.txt] $names $columns
    }
    close $schedule
}
