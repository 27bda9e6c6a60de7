set current 0.032
set ports {gp gp gn gn dp dp dn dn vcas vcas vss 0}

proc fail {message} {
    error $message
}

proc net_of {node} {
    return [lindex [split [string map {__ \x00} $node] \x00] 0]
}

proc stage_devices {netlist} {
    set file [open $netlist]
    set inside 0
    set devices {}
    while {[gets $file line] >= 0} {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "stage"}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index [lindex $words 0] 0] eq "x"} {
            lappend devices [lrange $words 1 5]
        }
    }
    close $file
    return $devices
}

proc main {} {
    global env current ports
    set root [pwd]

    set devices [stage_devices $env(SIGNOFF_NETLIST)]
    if {[llength $devices] == 0} {
        fail "no devices of stage in $env(SIGNOFF_NETLIST)"
    }

    # terminals of each wire, dummies (drain on source) left out
    set terminals [dict create]
    foreach device $devices {
        lassign $device drain gate source body model
        set pair [lsort [list [net_of $drain] [net_of $source]]]
        if {[lindex $pair 0] eq [lindex $pair 1]} {
            continue
        }
        set kind [expr {[string match *g5v0d10v5* $model] ? "cascode" : "common"}]
        set side [expr {[lsearch -regexp $pair {^(dp|sp)$}] >= 0 ? "p" : "n"}]
        foreach node [list $drain $source] {
            dict lappend terminals "$side $kind [net_of $node]" $node
        }
    }
    set wires {
        p {p cascode dp} {p cascode sp} {p common sp} {p common vss}
        n {n cascode dn} {n cascode sn} {n common sn} {n common vss}
    }
    foreach {side drain_end source_top source_bottom ground_end} $wires {
        foreach key [list $drain_end $source_top $source_bottom $ground_end] {
            if {![dict exists $terminals $key]} {
                fail "no $key terminals in the stage netlist"
            }
        }
    }

    # deck: the knee bench's stimulus and one line a terminal
    set bench [open [file join $root bench/stage_knee.spice]]
    set stimulus [read $bench]
    close $bench
    set stimulus [lindex [split [string map {.control \x00} $stimulus] \x00] 0]
    set stimulus [join [lrange [split $stimulus \n] 1 end] \n]

    set nodes [lsort -unique [concat {*}[dict values $terminals] dp dn]]
    cd $env(SIGNOFF_DIR)
    set deck [open wiring.sp w]
    puts $deck "stage wiring at the knee point"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck $stimulus
    puts $deck ".control\nset num_threads=1\nop"
    foreach node $nodes {
        if {[dict exists $ports $node]} {
            puts $deck "echo \"node $node \$&v([dict get $ports $node])\""
        } else {
            puts $deck "echo \"node $node \$&v(xs.$node)\""
        }
    }
    puts $deck ".endc\n.end"
    close $deck

    if {[catch {exec ngspice -b wiring.sp 2>@1} log]} {
        fail "ngspice failed: [lindex [split $log \n] end]"
    }
    set volts [dict create]
    foreach line [split $log \n] {
        if {[regexp {^node (\S+) (\S+)$} $line -> node value]} {
            if {![string is double -strict $value]} {
                fail "node $node reads $value"
            }
            dict set volts $node $value
        }
    }
    foreach node $nodes {
        if {![dict exists $volts $node]} {
            fail "no voltage for node $node"
        }
    }

    proc mean {volts nodes} {
        set sum 0.0
        foreach node $nodes {
            set sum [expr {$sum + [dict get $volts $node]}]
        }
        return [expr {$sum / [llength $nodes]}]
    }

    # Each wire is the drop from one end to the mean voltage of the finger terminals
    # at the other, over the forced current. Fingers carry nearly equal currents, so
    # the mean stands in for the current-weighted one.
    set worst {drain 0.0 source 0.0 ground 0.0}
    foreach {side drain_end source_top source_bottom ground_end} $wires {
        set port [expr {$side eq "p" ? "dp" : "dn"}]
        set drops [dict create \
            drain [expr {[dict get $volts $port] - [mean $volts [dict get $terminals $drain_end]]}] \
            source [expr {[mean $volts [dict get $terminals $source_top]] - [mean $volts [dict get $terminals $source_bottom]]}] \
            ground [mean $volts [dict get $terminals $ground_end]]]
        dict for {wire drop} $drops {
            set ohm [expr {$drop / $current}]
            puts stderr "stage_wiring: $side $wire [format %.4f $ohm] ohm"
            if {$ohm > [dict get $worst $wire]} {
                dict set worst $wire $ohm
            }
        }
    }
    set total 0.0
    dict for {wire ohm} $worst {
        puts "wiring_${wire}_ohm = [format %.4f $ohm]"
        set total [expr {$total + $ohm}]
    }
    puts "wiring_ohm = [format %.4f $total]"
}

if {[catch main message]} {
    puts stderr "stage_wiring: $message"
    exit 1
}
