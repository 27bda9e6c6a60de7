set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]

proc usage {} {
    puts stderr "usage: tclsh meas/fundamental.tcl \[--mean\] \[--f0 HZ\] FILE COLUMN \[CYCLES\]"
    exit 2
}

set mode fundamental
set frequency $meas::f0
while {[string match --* [lindex $argv 0]]} {
    set argv [lassign $argv option]
    switch -- $option {
        --mean { set mode mean }
        --f0 {
            set argv [lassign $argv frequency]
            if {[catch {meas::number $frequency --f0}] || $frequency <= 0} usage
        }
        default usage
    }
}
if {[llength $argv] < 2 || [llength $argv] > 3} usage
lassign $argv path name cycles
if {$cycles eq ""} {
    set cycles 5
}

if {[catch {
    set data [meas::read_data $path]
    if {$mode eq "mean"} {
        set lines [list "${name}_mean = [format %.9g [meas::mean $data $name $cycles $frequency]]"]
    } else {
        lassign [meas::fundamental $data $name $cycles $frequency] amplitude phase
        set lines [list "${name}_amp = [format %.9g $amplitude]" "${name}_phase_deg = [format %.6f $phase]"]
    }
} message]} {
    puts stderr "fundamental: $message"
    exit 1
}
puts [join $lines \n]
