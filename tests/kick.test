source [file join [file dirname [info script]] cases meas support.tcl]
source [file join $root meas kick.tcl]
source [file join $cases kicks.tcl]

set period [expr {1 / 900e6}]

# a whole number of steps a cycle, so that the previous cycle is a sample, not an interpolation
set fine [expr {$period / 224}]

proc kick_file {name columns {step 5e-12} {stop 40e-9}} {
    global scratch
    set time [synthetic::times $step $stop]
    set names {time}
    set values [list $time]
    foreach {column script} $columns {
        lappend names $column
        lappend values [apply [list time $script] $time]
    }
    set path [file join $scratch $name]
    synthetic::write_table $path $names $values
    meas::read_data $path
}

proc ratio {data name time {period 0}} {
    lindex [meas::kick_decay $data $name $time $period] 2
}

# known answers: crests of |sin| 20 ns apart, so the ratio is exp(-20 ns / tau)

test kick-1 {decaying ring, 10 ns} -body {
    ratio [kick_file kick1.txt {x {kicks::ring $time 5e-9 0.05 10e-9 1e9}}] x 5e-9
} -match close -result [expr {exp(-2.0)}]

test kick-2 {twice the decay time reads as such, not as the first} -body {
    ratio [kick_file kick2.txt {x {kicks::ring $time 5e-9 0.05 20e-9 1e9}}] x 5e-9
} -match close -result [expr {exp(-1.0)}]

test kick-3 {growing ring reads above 1} -body {
    ratio [kick_file kick3.txt {x {kicks::ring $time 5e-9 0.05 -20e-9 1e9}}] x 5e-9
} -match close -result [expr {exp(1.0)}]

test kick-4 {negative kick, offset and a tail from before the kick} -body {
    ratio [kick_file kick4.txt {x {kicks::add [kicks::ring $time 5e-9 -0.05 10e-9 1e9] [kicks::constant $time 0.3]}}] x 5e-9
} -match close -result [expr {exp(-2.0)}]

test kick-5 {first peak and late envelope} -body {
    lrange [meas::kick_decay [kick_file kick5.txt {x {kicks::ring $time 5e-9 0.05 10e-9 1e9}}] x 5e-9] 0 1
} -match close -result [list \
    [expr {0.05 * exp(-atan(2 * acos(-1) * 10) / (2 * acos(-1) * 1e9) / 10e-9) * sin(atan(2 * acos(-1) * 10))}] \
    [expr {0.05 * exp(-atan(2 * acos(-1) * 10) / (2 * acos(-1) * 1e9) / 10e-9) * sin(atan(2 * acos(-1) * 10)) * exp(-2.0)}]]

# against the previous cycle a 1.35 GHz ring is 1.5 of its periods back, so it adds
# and the ratio becomes exp(-(20 ns - T0) / tau); the drive and its harmonic drop out

test kick-comb-1 {ring inside a drive} -body {
    ratio [kick_file comb1.txt {x {kicks::add [kicks::ring $time 5e-9 0.05 10e-9 1.35e9] [synthetic::tone $time 0.8 1.0 30.0 0.2]}} $fine] x 5e-9 $period
} -match close -result [expr {exp(-(20e-9 - 1 / 900e6) / 10e-9)}]

test kick-comb-2 {the same ring without the drive} -body {
    ratio [kick_file comb2.txt {x {kicks::ring $time 5e-9 0.05 10e-9 1.35e9}} $fine] x 5e-9 $period
} -match close -result [expr {exp(-(20e-9 - 1 / 900e6) / 10e-9)}]

test kick-comb-3 {without the period the drive swamps the ring} -body {
    expr {[ratio [kick_file comb3.txt {x {kicks::add [kicks::ring $time 5e-9 0.05 10e-9 1.35e9] [synthetic::tone $time 0.8 1.0 30.0 0.2]}}] x 5e-9] > 0.5}
} -result 1

# a kick that did not take place, and data that cannot hold the windows

test kick-fail-1 {no response} -body {
    error_code {meas::kick_decay [kick_file fail1.txt {x {kicks::constant $time 0.7}}] x 5e-9}
} -result MEAS

test kick-fail-2 {response under the floor} -body {
    error_code {meas::kick_decay [kick_file fail2.txt {x {kicks::ring $time 5e-9 0.0005 10e-9 1e9}}] x 5e-9}
} -result MEAS

test kick-fail-3 {only the drive, no kick} -body {
    error_code {meas::kick_decay [kick_file fail3.txt {x {synthetic::tone $time 0.8 1.0 30.0 0.2}}] x 5e-9 $period}
} -result MEAS

test kick-fail-4 {late window past the end} -body {
    error_code {meas::kick_decay [kick_file fail4.txt {x {kicks::ring $time 20e-9 0.05 10e-9 1e9}}] x 20e-9}
} -result MEAS

test kick-fail-5 {no cycle before the kick} -body {
    error_code {meas::kick_decay [kick_file fail5.txt {x {kicks::ring $time 0.5e-9 0.05 10e-9 1e9}}] x 0.5e-9 $period}
} -result MEAS

test kick-fail-6 {missing column} -body {
    error_code {meas::kick_decay [kick_file fail6.txt {x {kicks::ring $time 5e-9 0.05 10e-9 1e9}}] y 5e-9}
} -result MEAS

# schedule

test kicks-read-1 {schedule by condition and probe} -body {
    set data [meas::read_kicks [file join $cases kicks_good.txt]]
    list [dict keys $data] [expr {[dict get $data psat odd] / 1e-9}]
} -result {{quiet psat} 190.0}

set case_number 0
foreach {name message} {
    no_such_kicks.txt    {no such file}
    kicks_empty.txt      {no kicks}
    kicks_two_fields.txt {not condition, probe and time}
    kicks_not_numeric.txt {is not a number}
    kicks_twice.txt      {kicked twice}
} {
    incr case_number
    test kicks-read-garbled-$case_number "$name fails" -body {
        list [error_code {meas::read_kicks [file join $cases $name]}] \
            [catch {meas::read_kicks [file join $cases $name]} text] [string match *$message* $text]
    } -result {MEAS 1 1}
}

# the post script on a whole run folder

set probes {drain_main drain_aux gate_main gate_aux cascode core odd}
set decays {drain_main 2e-9 drain_aux 3e-9 gate_main 4e-9 gate_aux 5e-9 cascode 6e-9 core 8e-9 odd 7e-9}
proc folder {name {changes {}}} {
    global scratch decays
    set responses [dict create]
    foreach condition {quiet backoff psat} {
        dict set responses $condition $decays
    }
    set responses [dict merge $responses $changes]
    set directory [file join $scratch $name]
    kicks::run_folder $directory $responses
    return $directory
}

set good [folder good [dict create psat [dict replace $decays core 10e-9]]]
lassign [run_post stability.tcl $good] good_status good_output good_errors

test post-1 {every probe under every condition, the twin at rest, and the worst} -body {
    list $good_status [dict size [figures $good_output]] [dict get [figures $good_output] idle_quiet]
} -result {0 23 0}

test post-2 {quiet figure without the drive, driven figure against the previous cycle} -body {
    set values [figures $good_output]
    list [dict get $values kick_core_quiet] [dict get $values kick_core_psat] [dict get $values kick_worst]
} -match close -result [list [expr {exp(-20.0 / 8)}] [expr {exp(-(20e-9 - 1 / 900e6) / 10e-9)}] \
    [expr {exp(-(20e-9 - 1 / 900e6) / 10e-9)}]]

test post-3 {a growing probe is the worst} -body {
    set directory [folder growing [dict create backoff [dict replace $decays gate_aux -30e-9]]]
    lassign [run_post stability.tcl $directory] status output errors
    list $status [expr {[dict get [figures $output] kick_worst] > 1}]
} -result {0 1}

test post-idle {a twin that moves at rest is the worst} -body {
    set directory [file join $scratch idle]
    set responses [dict create]
    foreach condition {quiet backoff psat} {
        dict set responses $condition $decays
    }
    kicks::run_folder $directory $responses 0.1
    lassign [run_post stability.tcl $directory] status output errors
    set values [figures $output]
    list $status [expr {[dict get $values idle_quiet] > 1}] [expr {[dict get $values kick_worst] == [dict get $values idle_quiet]}]
} -result {0 1 1}

test post-4 {a kick file missing prints nothing} -body {
    set directory [folder missing]
    file delete [file join $directory kick_psat.txt]
    lassign [run_post stability.tcl $directory] status output errors
    list $status $output [string match *kick_psat.txt* $errors]
} -result {1 {} 1}

test post-5 {a probe not kicked prints nothing} -body {
    set directory [folder unkicked]
    set channel [open [file join $directory kicks.txt] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $directory kicks.txt] w]
    puts -nonewline $channel [regsub -line {^backoff cascode .*\n} $text {}]
    close $channel
    lassign [run_post stability.tcl $directory] status output errors
    list $status $output [string match {*cascode not kicked under backoff*} $errors]
} -result {1 {} 1}

test post-6 {a flat probe prints nothing} -body {
    set directory [folder flat]
    set path [file join $directory kick_quiet.txt]
    set data [meas::read_data $path]
    set time [meas::column $data time]
    set names [dict get $data names]
    set columns [lmap name $names {
        if {$name eq "cascode"} {
            kicks::constant $time 1.5
        } else {
            meas::column $data $name
        }
    }]
    synthetic::write_table $path $names $columns
    lassign [run_post stability.tcl $directory] status output errors
    list $status $output [string match {*cascode answers the kick*} $errors]
} -result {1 {} 1}

test post-7 {no run folder} -body {
    lassign [run_post stability.tcl ""] status output errors
    list $status $output
} -result {1 {}}

file delete -force $scratch
cleanupTests
