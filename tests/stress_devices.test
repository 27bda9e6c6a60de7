package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# subcircuit bodies of the macro's files, as lists of {instance model-or-subckt}
proc subckts {paths} {
    set bodies [dict create]
    foreach path $paths {
        set name ""
        foreach line [read_lines $path] {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                dict set bodies $name {}
            } elseif {[regexp -nocase {^\.ends} $line]} {
                set name ""
            } elseif {$name ne "" && [regexp -nocase {^(x\S+)\s} $line -> instance]} {
                set words [regexp -all -inline {\S+} $line]
                set target [lindex [lsearch -all -inline -not -regexp $words {=}] end]
                dict lappend bodies $name [list [string tolower $instance] $target]
            }
        }
    }
    return $bodies
}

# every nfet_01v8 and nfet_g5v0d10v5 below the macro, by hierarchical name
proc macro_devices {bodies top model {prefix ""}} {
    set found {}
    foreach entry [dict get $bodies $top] {
        lassign $entry instance target
        set path [expr {$prefix eq "" ? $instance : "$prefix.$instance"}]
        if {$target eq $model} {
            lappend found $path
        } elseif {[dict exists $bodies $target]} {
            lappend found {*}[macro_devices $bodies $target $model $path]
        }
    }
    return $found
}

# the device lists that the stress deck builds with set NAME = ( ... )
proc deck_list {path name} {
    set items {}
    foreach line [read_lines $path] {
        if {[regexp "^set $name = \\((.*)\\)\\s*\$" [string trim $line] -> words]} {
            foreach word $words {
                if {$word ne "\$$name"} {
                    lappend items $word
                }
            }
        }
    }
    return $items
}

set bodies [subckts [glob -directory [file join $root circuit] *.spice]]
set deck [file join $root bench stress.spice]

test stress-devices-1 {the stress bench reads every nfet_01v8 of the macro} -body {
    set devices [macro_devices $bodies angdor sky130_fd_pr__nfet_01v8]
    set missing {}
    foreach device $devices {
        if {$device ni [deck_list $deck core]} {
            lappend missing $device
        }
    }
    list [llength $devices] [llength [deck_list $deck core]] $missing
} -result {34 34 {}}

test stress-devices-2 {the stress bench reads every nfet_g5v0d10v5 of the macro} -body {
    set devices [macro_devices $bodies angdor sky130_fd_pr__nfet_g5v0d10v5]
    set missing {}
    foreach device $devices {
        if {$device ni [deck_list $deck casc]} {
            lappend missing $device
        }
    }
    list [llength $devices] [llength [deck_list $deck casc]] $missing
} -result {7 7 {}}

test stress-devices-3 {the walk finds a device that a block gains} -body {
    set extra [dict create top {{xb blk}} blk {{xm sky130_fd_pr__nfet_01v8} {xn sky130_fd_pr__pfet_01v8}}]
    macro_devices $extra top sky130_fd_pr__nfet_01v8
} -result {xb.xm}

cleanupTests
