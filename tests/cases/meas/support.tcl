package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set cases [file join $root tests cases meas]
foreach name {wave rf device} {
    source [file join $root meas $name.tcl]
}
source [file join $cases synthetic.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] meas-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# lists of numbers that agree within a relative tolerance
proc within {tolerance expected actual} {
    if {[catch {llength $actual}] || [llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > $tolerance * abs($e) + 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch near {within 1e-4}
customMatch close {within 1e-3}

proc error_code {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [dict get $options -errorcode]
}

proc tone_file {name columns {cycles 8} {step 10e-12}} {
    global scratch
    set time [synthetic::times $step [expr {$cycles / $synthetic::f0}]]
    set names {time}
    set values [list $time]
    foreach {column wave} $columns {
        lappend names $column
        lappend values [synthetic::tone $time {*}$wave]
    }
    set path [file join $scratch $name]
    synthetic::write_table $path $names $values
    return $path
}

# runs a script with SIGNOFF_DIR set and returns exit status, stdout and stderr
proc run_post {script directory args} {
    global root scratch env
    set saved [array get env SIGNOFF_DIR]
    if {$directory eq ""} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $directory
    }
    set error_file [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root meas $script] {*}$args 2> $error_file} output options]} {
        set status 1
        lassign [dict get $options -errorcode] kind pid code
        if {$kind eq "CHILDSTATUS"} {
            set status $code
        }
    }
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
    regsub {\n?child process exited abnormally$} $output {} output
    set channel [open $error_file r]
    set errors [read $channel]
    close $channel
    list $status $output $errors
}

proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}
