set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here rf.tcl]

proc main {} {
    set data [meas::read_data [file join [meas::run_folder] system.txt]]
    lassign [meas::fundamental $data vout 10] amplitude
    puts "pout_dbm = [format %.6g [meas::dbm [meas::power $amplitude 50.0]]]"
}

if {[catch main message]} {
    puts stderr "system: $message"
    exit 1
}
