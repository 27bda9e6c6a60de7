source [file join [file dirname [info script]] cases meas support.tcl]

proc system_run {name amplitude {cycles 14}} {
    global scratch
    set directory [file join $scratch $name]
    file mkdir $directory
    set time [synthetic::times 10e-12 [expr {$cycles / $synthetic::f0}]]
    synthetic::write_table [file join $directory system.txt] {time vout} \
        [list $time [synthetic::tone $time 0.05 $amplitude 30 0.2]]
    return $directory
}

# 1 V into 50 ohm is 10 dBm, and half of it is 6 dB less
test system-1.1 {a 1 V tone reads 10 dBm} -body {
    lassign [run_post system.tcl [system_run one 1.0]] status output
    list $status [regexp {^pout_dbm = (\S+)$} $output -> value] [expr {abs($value - 10.0) < 0.01}]
} -result {0 1 1}

test system-1.2 {half the amplitude reads 6 dB less} -body {
    lassign [run_post system.tcl [system_run half 0.5]] status output
    list $status [regexp {^pout_dbm = (\S+)$} $output -> value] [expr {abs($value - 3.9794) < 0.01}]
} -result {0 1 1}

test system-2.1 {a missing file fails and prints no figure} -body {
    set directory [file join $scratch empty_run]
    file mkdir $directory
    lassign [run_post system.tcl $directory] status output errors
    list [expr {$status != 0}] $output [string match *system.txt* $errors]
} -result {1 {} 1}

test system-2.2 {a garbled file fails and prints no figure} -body {
    set directory [system_run garbled 1.0]
    set channel [open [file join $directory system.txt] a]
    puts $channel "1.0e-8 0.x1"
    close $channel
    lassign [run_post system.tcl $directory] status output
    list [expr {$status != 0}] $output
} -result {1 {}}

test system-2.3 {fewer whole cycles than the window fails} -body {
    lassign [run_post system.tcl [system_run short 1.0 6]] status output
    list [expr {$status != 0}] $output
} -result {1 {}}

test system-2.4 {no run folder fails} -body {
    lassign [run_post system.tcl ""] status output
    list [expr {$status != 0}] $output
} -result {1 {}}

cleanupTests
