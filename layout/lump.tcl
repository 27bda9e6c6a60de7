# usage: tclsh layout/lump.tcl EXTRACTED OUTPUT
#
# Magic's RC extraction of the stage simulates finger by finger, 556 devices and
# 42,000 wiring resistors, far too slow for the macro's benches. This keeps each
# schematic device whole and puts the wiring back as one resistor a net and half,
# solved from the extracted network with every finger carrying an equal share of
# the current, and the wiring capacitance lumped between nets.

proc fail {message} {
    puts stderr "lump: $message"
    exit 1
}

proc net_of {node} {
    set net [lindex [split [string map {__ \x00} $node] \x00] 0]
    string tolower $net
}

proc read_extraction {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set devices {}
    set resistors {}
    set capacitors {}
    set ports {}
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt { set ports [lrange $words 2 end] }
            x* {
                set params [dict create]
                foreach word [lrange $words 6 end] {
                    lassign [split $word =] key value
                    dict set params $key $value
                }
                lappend devices [dict create nodes [lrange $words 1 4] model [lindex $words 5] params $params]
            }
            r* { lappend resistors [lrange $words 1 3] }
            c* { lappend capacitors [lrange $words 1 3] }
        }
    }
    close $channel
    if {[llength $devices] == 0 || [llength $resistors] == 0} {
        fail "$path: no devices or no wiring resistors"
    }
    if {$ports ne {gp gn dp dn vcas vss}} {
        fail "$path: ports '$ports', not gp gn dp dn vcas vss"
    }
    list $devices $resistors $capacitors
}

# fingers of the four schematic devices, oriented drain, gate, source; dummies dropped
proc group_fingers {devices} {
    set groups [dict create]
    foreach device $devices {
        lassign [dict get $device nodes] a gate b body
        set nets [list [net_of $a] [net_of $gate] [net_of $b]]
        lassign $nets net_a net_gate net_b
        if {$net_gate ni {gp gn vcas} || $net_a eq $net_b} continue
        set params [dict get $device params]
        if {[dict get $device model] eq "sky130_fd_pr__nfet_01v8"} {
            set swap [expr {$net_a eq "vss"}]
            set name [expr {$net_gate eq "gp" ? "xcsp" : "xcsn"}]
        } else {
            set swap [expr {![string match d* $net_a]}]
            set name [expr {"dp" in [list $net_a $net_b] ? "xcap" : "xcan"}]
        }
        if {$swap} {
            lassign [list $b $a] a b
            lassign [list [dict get $params as] [dict get $params ad] [dict get $params ps] [dict get $params pd]] ad as pd ps
        } else {
            lassign [list [dict get $params ad] [dict get $params as] [dict get $params pd] [dict get $params ps]] ad as pd ps
        }
        dict lappend groups $name [dict create drain $a gate $gate source $b \
            model [dict get $device model] w [dict get $params w] l [dict get $params l] \
            ad $ad as $as pd $pd ps $ps]
    }
    foreach name {xcsp xcsn xcap xcan} {
        if {![dict exists $groups $name]} {
            fail "no fingers of $name in the extraction"
        }
    }
    return $groups
}

# Magic joins each finger's gate at the centre of its channel, with half the
# channel's poly between that node and each contacted end. The gate current is drawn
# all along the finger, which then acts as R/3 of its channel when fed at one end and
# R/12 when fed at both, so the centre node reads R/6 high either way and that is
# taken off. 48.2 ohm a square is the poly sheet resistance of the kit's Magic
# extraction.
set poly_sheet 48.2

proc channel_excess {fingers} {
    set sum 0.0
    foreach finger $fingers {
        set sum [expr {$sum + [dict get $finger w] / [dict get $finger l]}]
    }
    expr {$::poly_sheet * $sum / 6.0 / [llength $fingers] ** 2}
}

proc mean_of {voltages fingers terminal} {
    set sum 0.0
    foreach finger $fingers {
        set node [string tolower [dict get $finger $terminal]]
        if {![dict exists $voltages $node]} {
            fail "no voltage for $node"
        }
        set sum [expr {$sum + [dict get $voltages $node]}]
    }
    expr {$sum / [llength $fingers]}
}

# One operating point of the wiring alone: a unit current leaves each named
# port (or source terminal set) and enters the fingers' terminals in equal shares.
proc solve_wiring {resistors groups half} {
    set cs [dict get $groups xcs$half]
    set casc [dict get $groups xca$half]
    set deck [list "wiring of the stage, $half half" ".options noacct"]
    foreach r $resistors {
        lassign $r a b value
        lappend deck "r[llength $deck] $a $b $value"
    }

    # ports held at 0 V; sp and sn float, tied by a high resistance
    foreach port [list d$half g$half vcas vss] {
        lappend deck "vport_$port $port 0 0"
    }
    set inner [dict get [lindex $casc 0] source]
    lappend deck "rfloat $inner 0 1e12"

    set experiments [dict create \
        drain [list $casc drain] gate [list $cs gate] cascode [list $casc gate] ground [list $cs source]]
    set k 0
    dict for {experiment spec} $experiments {
        lassign $spec fingers terminal
        set share [expr {1.0 / [llength $fingers]}]
        foreach finger $fingers {
            lappend deck "i[incr k] [dict get $finger $terminal] 0 $share"
        }
    }

    # the source wiring carries the current from the cascode sources to the common-source drains
    foreach finger $casc {
        lappend deck "i[incr k] 0 [dict get $finger source] [expr {1.0 / [llength $casc]}]"
    }
    foreach finger $cs {
        lappend deck "i[incr k] [dict get $finger drain] 0 [expr {1.0 / [llength $cs]}]"
    }
    lappend deck ".control" "op" "print all" ".endc" ".end"

    set path [file join [file dirname $::output] wiring_$half.spice]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} log]} {
        fail "ngspice on $path failed: [string range $log end-400 end]"
    }
    set voltages [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} [string tolower $line] -> node value]} {
            dict set voltages $node $value
        }
    }
    if {[dict size $voltages] == 0} {
        fail "ngspice printed no node voltages for $path"
    }

    # a unit current into a net at 0 V: each ohm reads as a volt below the port
    set result [dict create]
    dict set result drain [expr {-[mean_of $voltages $casc drain]}]
    dict set result gate [expr {-[mean_of $voltages $cs gate] - [channel_excess $cs]}]
    dict set result cascode [expr {-[mean_of $voltages $casc gate] - [channel_excess $casc]}]
    dict set result ground [expr {-[mean_of $voltages $cs source]}]
    dict set result source [expr {[mean_of $voltages $casc source] - [mean_of $voltages $cs drain]}]
    dict for {name value} $result {
        if {![string is double -strict $value] || $value < 0 || $value > 1e5} {
            fail "wiring $name of the $half half is $value ohm"
        }
    }
    return $result
}

proc device_line {name drain gate source fingers} {
    set first [lindex $fingers 0]
    set count [llength $fingers]
    set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
    foreach finger $fingers {
        foreach key {ad as pd ps} {
            dict set sums $key [expr {[dict get $sums $key] + [dict get $finger $key]}]
        }
    }
    format "%s %s %s %s vss %s w=%g l=%g nf=%d ad=%.4g as=%.4g pd=%.4g ps=%.4g" \
        $name $drain $gate $source [dict get $first model] [expr {$count * [dict get $first w]}] \
        [dict get $first l] $count [dict get $sums ad] [dict get $sums as] [dict get $sums pd] [dict get $sums ps]
}

lassign $argv extracted output
if {$output eq ""} {
    puts stderr "usage: tclsh layout/lump.tcl EXTRACTED OUTPUT"
    exit 2
}
lassign [read_extraction $extracted] devices resistors capacitors
set groups [group_fingers $devices]

set lines [list "* stage, lumped from Magic's RC extraction by layout/lump.tcl, do not edit"]
set body {}
foreach half {p n} {
    set wiring [solve_wiring $resistors $groups $half]
    lappend lines [format "* %s half wiring: drain %.3f, source %.3f, ground %.3f, gate %.3f, cascode gate %.3f ohm" \
        $half [dict get $wiring drain] [dict get $wiring source] [dict get $wiring ground] \
        [dict get $wiring gate] [dict get $wiring cascode]]

    lappend body "" "* $half half"
    lappend body [device_line xcs$half s${half}_cs g${half}_g vss_$half [dict get $groups xcs$half]]
    lappend body [device_line xca$half d${half}_d vcas_$half s$half [dict get $groups xca$half]]
    foreach {name a b key} [list \
        rd$half d$half d${half}_d drain  rs$half s$half s${half}_cs source  rg$half g$half g${half}_g gate \
        rv$half vss_$half vss ground  rc$half vcas vcas_$half cascode] {
        lappend body [format "%s %s %s %.4g" $name $a $b [expr {max([dict get $wiring $key], 1e-3)}]]
    }
}

# wiring capacitance between nets, at the ports' side of the wiring
set pairs [dict create]
set total 0.0
foreach c $capacitors {
    lassign $c a b value
    set nets [lsort [list [net_of $a] [net_of $b]]]
    if {[lindex $nets 0] eq [lindex $nets 1]} continue
    dict set pairs $nets [expr {([dict exists $pairs $nets] ? [dict get $pairs $nets] : 0.0) + $value}]
    set total [expr {$total + $value}]
}
lappend body "" "* wiring capacitance, [format %.1f [expr {$total * 1e15}]] fF in all"
set k 0
dict for {nets value} $pairs {
    lassign $nets a b
    lappend body [format "cw%d %s %s %.4g" [incr k] $a $b $value]
}

lappend lines ".subckt stage gp gn dp dn vcas vss" {*}$body ".ends stage"
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
