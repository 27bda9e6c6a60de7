namespace eval meas {}

proc meas::power {amplitude resistance} {
    if {$resistance <= 0} {
        fail "resistance $resistance is not positive"
    }
    expr {$amplitude * $amplitude / (2.0 * $resistance)}
}

proc meas::dbm {watts} {
    if {$watts <= 0} {
        fail "power $watts W has no value in dBm"
    }
    expr {10 * log10($watts / 1e-3)}
}

proc meas::gain_db {output input} {
    if {$output <= 0 || $input <= 0} {
        fail "gain of $output W over $input W has no value in dB"
    }
    expr {10 * log10(double($output) / $input)}
}

proc meas::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180} {
        set wrapped [expr {$wrapped - 360}]
    } elseif {$wrapped <= -180} {
        set wrapped [expr {$wrapped + 360}]
    }
    return $wrapped
}

proc meas::unwrap {phases} {
    set result {}
    foreach phase $phases {
        if {[llength $result] > 0} {
            set phase [expr {[lindex $result end] + [wrap [expr {$phase - [lindex $result end]}]]}]
        }
        lappend result $phase
    }
    return $result
}

proc meas::check_levels {pin pout} {
    if {[llength $pin] != [llength $pout]} {
        fail "[llength $pin] input levels against [llength $pout] output levels"
    }
    if {[llength $pin] < 2} {
        fail "a sweep needs at least two levels"
    }
    set previous {}
    foreach level $pin {
        if {$previous ne "" && $level <= $previous} {
            fail "input levels are not increasing at $level dBm"
        }
        set previous $level
    }
}

# position along the sweep as a segment index and a fraction of that segment
proc meas::at_position {values position} {
    lassign $position index fraction
    set low [lindex $values $index]
    if {$fraction == 0} {
        return $low
    }
    set high [lindex $values [expr {$index + 1}]]
    expr {$low + $fraction * ($high - $low)}
}

proc meas::compression {pin pout {drop 3.0}} {
    check_levels $pin $pout
    set gains {}
    foreach input $pin output $pout {
        lappend gains [expr {$output - $input}]
    }
    set small_signal [lindex $gains 0]
    set target [expr {$small_signal - $drop}]
    for {set k 1} {$k < [llength $gains]} {incr k} {
        if {[lindex $gains $k] <= $target} {
            set before [lindex $gains [expr {$k - 1}]]
            set fraction [expr {($before - $target) / ($before - [lindex $gains $k])}]
            set position [list [expr {$k - 1}] $fraction]
            set input [at_position $pin $position]
            return [dict create pin_dbm $input pout_dbm [expr {$input + $target}] \
                gain_ss_db $small_signal position $position]
        }
    }
    fail "gain never falls [format %g $drop] dB below its small-signal value of [format %.2f $small_signal] dB"
}

# first crossing of the target from the lowest level up
proc meas::locate {pout target} {
    for {set k 0} {$k < [llength $pout] - 1} {incr k} {
        set low [lindex $pout $k]
        set high [lindex $pout [expr {$k + 1}]]
        if {($low <= $target && $target <= $high) || ($high <= $target && $target <= $low)} {
            if {$high == $low} {
                return [list $k 0.0]
            }
            return [list $k [expr {($target - $low) / ($high - $low)}]]
        }
    }
    fail "output power [format %.3f $target] dBm is outside the swept range"
}

proc meas::at_output {pout values target} {
    if {[llength $pout] != [llength $values]} {
        fail "[llength $pout] output levels against [llength $values] values"
    }
    at_position $values [locate $pout $target]
}

proc meas::backoff {pout values psat {offset 6.0}} {
    at_output $pout $values [expr {$psat - $offset}]
}

# Span of the phase from psat - span to psat. Both ends are interpolated along the sweep,
# since the phase moves fastest near the low end, where the gain expands. Levels more than
# max_step apart in output over the window would leave the curve between them unread.
proc meas::ampm {pout phases psat {span 10.0} {max_step 2.0}} {
    if {[llength $pout] != [llength $phases]} {
        fail "[llength $pout] output levels against [llength $phases] phases"
    }
    set floor [expr {$psat - $span}]
    if {[tcl::mathfunc::min {*}$pout] > $floor} {
        fail "sweep starts above [format %.3f $floor] dBm, so AM-PM over $span dB is not covered"
    }
    set phases [unwrap $phases]
    set low [locate $pout $floor]
    set high [locate $pout $psat]
    for {set k [lindex $low 0]} {$k <= [lindex $high 0]} {incr k} {
        set step [expr {abs([lindex $pout [expr {$k + 1}]] - [lindex $pout $k])}]
        if {$step > $max_step} {
            fail "output steps [format %.2f $step] dB at [format %.3f [lindex $pout $k]] dBm,\
                more than [format %g $max_step] dB inside the AM-PM window"
        }
    }
    set inside [list [at_position $phases $low] [at_position $phases $high]]
    for {set k [expr {[lindex $low 0] + 1}]} {$k <= [lindex $high 0]} {incr k} {
        lappend inside [lindex $phases $k]
    }
    expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}
}
