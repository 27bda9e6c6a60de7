set here [file dirname [file normalize [info script]]]
source [file join $here .. meas wave.tcl]

proc usage {} {
    puts stderr "usage: tclsh scripts/sweep_verdict.tcl SIGNOFF_LOG PENDING SWEEP_RUNS CORNER"
    exit 2
}

proc pending_keys {path} {
    set keys {}
    foreach line [meas::read_lines $path] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend keys [lindex [split $line] 0]
    }
    return $keys
}

proc is_pending {keys row} {
    foreach key $keys {
        if {[string match $key angdor:spec:$row]} {
            return 1
        }
    }
    return 0
}

# A run that printed figures reads "BENCH CONDITIONS: name=value, ..." in signoff's output,
# and any other text after the colon is the run's fault.
proc verdict {log pending runs corner} {
    set problems {}
    set lines [meas::read_lines $log]
    set keys [pending_keys $pending]

    set tables [lsort [glob -nocomplain -directory $runs -type d *]]
    if {[llength $tables] == 0} {
        lappend problems "no run folder in $runs"
    }
    foreach folder $tables {
        if {![file isfile [file join $folder sweep_table.txt]]} {
            lappend problems "no sweep_table.txt in $folder"
        }
    }
    set table [file join $runs $corner sweep_table.txt]
    if {[file isfile $table]} {
        puts [join [meas::read_lines $table] \n]
    }

    set rows 0
    foreach line $lines {
        if {[regexp {^row (\S+), (.*?)(?: on the schematic)?: } $line -> name status]} {
            incr rows
            puts $line
            if {$status ni {met measured} && ![is_pending $keys $name]} {
                lappend problems "row $name is $status and not on $pending"
            }
        } elseif {[regexp {^sweep [^:]*: (.*)$} $line -> rest]} {
            if {[string match "*runs failed*" $rest] || ![regexp {^\w+=} $rest]} {
                lappend problems "a run failed: $line"
            }
        }
    }
    if {$rows == 0} {
        lappend problems "signoff printed no rows"
    }
    return $problems
}

if {$argc != 4} {
    usage
}
if {[catch {verdict {*}$argv} problems]} {
    puts stderr "sweep: $problems"
    exit 1
}
foreach problem $problems {
    puts stderr "sweep: $problem"
}
exit [expr {[llength $problems] > 0}]
