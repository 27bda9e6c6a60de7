set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here device.tcl]

proc main {} {
    set data [meas::read_data [file join [meas::run_folder] stress.txt]]

    set groups [dict create core {} casc {}]
    foreach device [meas::devices $data] {
        if {![regexp {^(core|casc)_} $device -> group]} {
            meas::fail "[dict get $data file]: device $device is neither core_ nor casc_"
        }
        dict lappend groups $group $device
    }

    set lines {}
    foreach {group figure} {core vpeak_core_v casc vpeak_cascode_v} {
        if {[llength [dict get $groups $group]] == 0} {
            meas::fail "[dict get $data file]: no ${group}_ devices"
        }
        lassign [meas::worst_device $data [dict get $groups $group]] device peak
        lappend lines "$figure = [format %.6g $peak]"
        puts stderr "stress: worst ${group}_ device is $device at [format %.4f $peak] V"
    }
    puts [join $lines \n]
}

if {[catch main message]} {
    puts stderr "stress: $message"
    exit 1
}
