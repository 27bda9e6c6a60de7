namespace eval model {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc model::fail {message} {
    return -level 2 -code error -errorcode {MODEL} $message
}

proc model::number {text where} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        fail "$where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# columns of a wrdata file by name, every named column required
proc model::read_columns {path names} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel

    set header {}
    set rows {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {[catch {llength $line}]} {
            fail "$path:$line_number: unreadable line"
        }
        if {$header eq ""} {
            set header $line
            continue
        }
        if {[llength $line] != [llength $header]} {
            fail "$path:$line_number: [llength $line] fields under a header of [llength $header]"
        }
        lappend rows [lmap field $line {number $field "$path:$line_number"}]
    }
    if {[llength $rows] < 2} {
        fail "$path: fewer than two rows of data"
    }
    set columns [dict create]
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            fail "$path: no column $name"
        }
        dict set columns $name [lmap row $rows {lindex $row $index}]
    }
    return $columns
}

# "name = number" lines of a simulator log, every named figure required
proc model::read_figures {path names} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $text] {
        dict set figures $name $value
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$path: no figure $name"
        }
        dict set result $name [number [dict get $figures $name] "$path: $name"]
    }
    return $result
}

# downhill simplex over a list of parameters
proc model::minimise {cost start steps {evaluations 3000}} {
    set count [llength $start]
    set points [list $start]
    for {set k 0} {$k < $count} {incr k} {
        set point $start
        lset point $k [expr {[lindex $start $k] + [lindex $steps $k]}]
        lappend points $point
    }
    set values [lmap point $points {{*}$cost $point}]
    set used [llength $values]

    while {$used < $evaluations} {
        set order [lsort -real -indices $values]
        set points [lmap k $order {lindex $points $k}]
        set values [lmap k $order {lindex $values $k}]
        set best [lindex $values 0]
        set worst [lindex $values end]
        if {abs($worst - $best) <= 1e-12 * (abs($best) + 1e-30)} break

        set centre [lrepeat $count 0.0]
        foreach point [lrange $points 0 end-1] {
            for {set k 0} {$k < $count} {incr k} {
                lset centre $k [expr {[lindex $centre $k] + [lindex $point $k] / $count}]
            }
        }
        set far [lindex $points end]
        set reflected [lmap c $centre f $far {expr {2 * $c - $f}}]
        set value [{*}$cost $reflected]
        incr used
        if {$value < $best} {
            set expanded [lmap c $centre f $far {expr {3 * $c - 2 * $f}}]
            set expanded_value [{*}$cost $expanded]
            incr used
            if {$expanded_value < $value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $value
            }
        } elseif {$value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $value
        } else {
            set contracted [lmap c $centre f $far {expr {0.5 * ($c + $f)}}]
            set contracted_value [{*}$cost $contracted]
            incr used
            if {$contracted_value < $worst} {
                lset points end $contracted
                lset values end $contracted_value
            } else {
                set first [lindex $points 0]
                for {set k 1} {$k <= $count} {incr k} {
                    set point [lmap a $first b [lindex $points $k] {expr {0.5 * ($a + $b)}}]
                    lset points $k $point
                    lset values $k [{*}$cost $point]
                    incr used
                }
            }
        }
    }
    set k [lindex [lsort -real -indices $values] 0]
    list [lindex $points $k] [lindex $values $k]
}

# stage law, the same equations as model/angdor_stage.sv
proc model::stage_current {law vgs vds} {
    if {$vds <= 0} {
        return 0.0
    }
    dict with law {}
    set ratio [expr {($vgs - $vt_v) / $slope_v}]
    if {$ratio > 40} {
        set overdrive [expr {$vgs - $vt_v}]
    } else {
        set overdrive [expr {$slope_v * log(1 + exp($ratio))}]
    }
    set channel [expr {$gain * $overdrive ** $exponent}]
    set clipped [expr {$channel / (1 + ($channel / $imax_a) ** $sharpness) ** (1.0 / $sharpness)}]
    set knee [expr {max(1e-3, $knee_v * ($clipped / $imax_a) ** $knee_exponent)}]
    expr {$clipped * tanh($vds / $knee) * (1 + $lambda * $vds)}
}

proc model::stage_law {point} {
    lassign $point vt slope exponent gain imax sharpness knee knee_exponent lambda
    dict create vt_v $vt slope_v [expr {exp($slope)}] exponent $exponent gain [expr {exp($gain)}] \
        imax_a [expr {exp($imax)}] sharpness [expr {exp($sharpness)}] knee_v [expr {exp($knee)}] \
        knee_exponent $knee_exponent lambda $lambda
}

proc model::stage_cost {samples floor point} {
    if {[lindex $point 2] < 0.5 || [lindex $point 7] < 0 || [lindex $point 7] > 2} {
        return 1e30
    }
    set law [stage_law $point]
    set sum 0.0
    foreach {vgs vds current} $samples {
        set error [expr {([stage_current $law $vgs $vds] - $current) / (abs($current) + $floor)}]
        set sum [expr {$sum + $error * $error}]
    }
    expr {$sum / ([llength $samples] / 3)}
}

# law of one side from its I(vgs, vds) table, up to vds_max; the floor sets where errors turn absolute
proc model::fit_stage {vgs vds current vds_max {floor 1e-3}} {
    set samples {}
    foreach g $vgs d $vds i $current {
        if {$d > 0 && $d <= $vds_max + 1e-9} {
            lappend samples $g $d $i
        }
    }
    if {[llength $samples] < 60} {
        fail "stage table: [expr {[llength $samples] / 3}] points up to $vds_max V, too few to fit"
    }
    set start [list 0.55 [expr {log(0.04)}] 2.0 [expr {log(0.3)}] [expr {log(0.09)}] [expr {log(3.0)}] \
        [expr {log(0.4)}] 0.3 0.03]
    set steps {0.05 0.3 0.3 0.5 0.3 0.3 0.3 0.1 0.02}
    set cost [list model::stage_cost $samples $floor]
    lassign [minimise $cost $start $steps] point value
    lassign [minimise $cost $point $steps] point value
    lassign [minimise $cost $point [lmap s $steps {expr {$s / 5}}]] point value
    set law [stage_law $point]
    dict set law rms [expr {sqrt($value)}]
    return $law
}

proc model::rapp {gain swing smoothness input} {
    set linear [expr {$gain * $input}]
    expr {$linear / (1 + ($linear / $swing) ** (2 * $smoothness)) ** (0.5 / $smoothness)}
}

proc model::driver_cost {amplitudes fundamentals gain point} {
    lassign $point swing smoothness
    if {$swing <= 0 || $smoothness < 0.3 || $smoothness > 10} {
        return 1e30
    }
    set sum 0.0
    foreach a $amplitudes f $fundamentals {
        set sum [expr {$sum + (([rapp $gain $swing $smoothness $a] - $f) / $f) ** 2}]
    }
    expr {$sum / [llength $amplitudes]}
}

# first crossing of a level at or after a time, interpolated
proc model::crossing {time values level after} {
    set previous_t {}
    foreach t $time v $values {
        if {$previous_t ne "" && $t >= $after && ($previous_v - $level) * ($v - $level) <= 0 && $v != $previous_v} {
            return [expr {max($after, $previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v))}]
        }
        set previous_t $t
        set previous_v $v
    }
    fail "never crosses [format %g $level] after [format %g $after] s"
}

# last time outside a band about the final value, up to a time
proc model::settled {time values final band after until} {
    set last $after
    foreach t $time v $values {
        if {$t >= $after && $t <= $until && abs($v - $final) > $band * abs($final)} {
            set last $t
        }
    }
    return $last
}

proc model::mean_between {time values from to} {
    set sum 0.0
    set count 0
    foreach t $time v $values {
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        fail "no samples from [format %g $from] to [format %g $to] s"
    }
    expr {$sum / $count}
}

# A first-order rise after a delay, placed through its 50% point and the time it stays within 2%
# of its final value, because the gates overshoot and a fit to the rise alone settles too early.
proc model::first_order {time values start until initial final {band 0.02}} {
    set step [expr {$final - $initial}]
    if {abs($step) < 1e-9} {
        fail "no step to fit: settles where it began, at [format %g $initial]"
    }
    set half [crossing $time $values [expr {$initial + 0.5 * $step}] $start]
    set inside [settled $time $values $final [expr {$band * abs($step / $final)}] $half $until]
    set tau [expr {($inside - $half) / log(0.5 / $band)}]
    set delay [expr {$half - $start - $tau * log(2)}]
    dict create tau $tau delay [expr {max(0.0, $delay)}] half $half settled $inside
}

# largest model-against-transistor error in dB over pairs of output powers
proc model::worst_error {model transistor} {
    if {[llength $model] != [llength $transistor] || [llength $model] == 0} {
        fail "[llength $model] model powers against [llength $transistor] transistor powers"
    }
    set worst 0.0
    foreach a $model b $transistor {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# fundamental phasor of one side's current under the dc law, against the gate's phase: gate at bias plus
# half the differential amplitude, drain at vds plus its own amplitude turned by drain_deg
proc model::quasi_phasor {law bias amplitude vds {drain 0.0} {drain_deg 0.0} {points 64}} {
    set turn [expr {$drain_deg * acos(-1) / 180}]
    set sum_re 0.0
    set sum_im 0.0
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {2 * acos(-1) * $k / $points}]
        set current [stage_current $law [expr {$bias + 0.5 * $amplitude * cos($angle)}] \
            [expr {$vds + $drain * cos($angle + $turn)}]]
        set sum_re [expr {$sum_re + 2 * $current * cos($angle) / $points}]
        set sum_im [expr {$sum_im + 2 * $current * sin($angle) / $points}]
    }
    list $sum_re $sum_im
}

proc model::quasi_static {law bias amplitude vds {drain 0.0} {drain_deg 0.0}} {
    lassign [quasi_phasor $law $bias $amplitude $vds $drain $drain_deg] re im
    expr {hypot($re, $im)}
}

# least-squares c0 + c1 x + c2 x^2
proc model::quadratic {x y} {
    if {[llength $x] != [llength $y] || [llength $x] < 3} {
        fail "a quadratic needs three points or more, [llength $x] given against [llength $y]"
    }
    set s [lrepeat 5 0.0]
    set t [lrepeat 3 0.0]
    foreach u $x v $y {
        for {set k 0} {$k < 5} {incr k} {
            lset s $k [expr {[lindex $s $k] + $u ** $k}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset t $k [expr {[lindex $t $k] + $v * $u ** $k}]
        }
    }
    lassign $s s0 s1 s2 s3 s4
    lassign $t t0 t1 t2
    set det [expr {$s0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $s3 - $s2 * $s2)}]
    if {abs($det) < 1e-18} {
        fail "a quadratic through [llength $x] points at [join $x {, }] is not determined"
    }
    set c0 [expr {($t0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($t1 * $s4 - $s3 * $t2) + $s2 * ($t1 * $s3 - $s2 * $t2)) / $det}]
    set c1 [expr {($s0 * ($t1 * $s4 - $t2 * $s3) - $t0 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $t2 - $t1 * $s2)) / $det}]
    set c2 [expr {($s0 * ($s2 * $t2 - $s3 * $t1) - $s1 * ($s1 * $t2 - $t1 * $s2) + $t0 * ($s1 * $s3 - $s2 * $s2)) / $det}]
    list $c0 $c1 $c2
}

# Scale and turn of a stage's gate drive under drive. At each level the gate amplitude is scaled until the
# dc law's fundamental, with the drain swinging as measured, equals the side current measured at 900 MHz,
# and the turn is what the measured current leads the law's. Levels whose current is below least are left
# out, because a class-C stage at rest gives a ratio of two small numbers. vds is one drain voltage or one
# a level, and drains holds each level's drain amplitude and its phase against the gate, or is empty.
proc model::stage_drive {law bias vds amplitudes currents turns {least 1e-3} {drains {}}} {
    set count [llength $amplitudes]
    if {[llength $currents] != $count || [llength $turns] != $count} {
        fail "stage drive: $count amplitudes, [llength $currents] currents, [llength $turns] turns"
    }
    if {[llength $vds] == 1} {
        set vds [lrepeat $count $vds]
    }
    if {[llength $drains] == 0} {
        set drains [lrepeat $count {0.0 0.0}]
    }
    if {[llength $vds] != $count || [llength $drains] != $count} {
        fail "stage drive: $count amplitudes, [llength $vds] drain voltages, [llength $drains] drain swings"
    }
    set used {}
    set scales {}
    set degrees {}
    foreach amplitude $amplitudes current $currents turn $turns supply $vds drain $drains {
        if {$amplitude <= 0} {
            fail "stage drive: gate amplitude $amplitude is not positive"
        }
        if {[llength $drain] != 2} {
            fail "stage drive: drain swing '$drain' is not an amplitude and a phase"
        }
        lassign $drain swing drain_deg
        if {$current < $least} continue
        set low 0.0
        set high [expr {4.0 * $amplitude}]
        if {[quasi_static $law $bias $high $supply $swing $drain_deg] < $current} {
            fail "stage drive: the law gives less than [format %.3g $current] A at four times a gate amplitude of [format %.3g $amplitude] V"
        }
        for {set k 0} {$k < 60} {incr k} {
            set middle [expr {($low + $high) / 2}]
            if {[quasi_static $law $bias $middle $supply $swing $drain_deg] < $current} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set scale [expr {($low + $high) / (2 * $amplitude)}]
        lassign [quasi_phasor $law $bias [expr {$scale * $amplitude}] $supply $swing $drain_deg] law_re law_im
        set law_deg [expr {atan2($law_im, $law_re) * 180 / acos(-1)}]
        lappend used $amplitude
        lappend scales $scale
        lappend degrees [expr {fmod($turn - $law_deg + 540.0, 360.0) - 180.0}]
    }
    if {[llength $used] < 3} {
        fail "stage drive: [llength $used] levels carry [format %.3g $least] A or more, three are needed"
    }
    lassign [quadratic $used $scales] gain_0 gain_1 gain_2
    lassign [quadratic $used $degrees] deg_0 deg_1 deg_2
    dict create gain_0 $gain_0 gain_1 $gain_1 gain_2 $gain_2 deg_0 $deg_0 deg_1 $deg_1 deg_2 $deg_2 \
        low_v [tcl::mathfunc::min {*}$used] high_v [tcl::mathfunc::max {*}$used] scales $scales
}

# swing limit, smoothness and turn at full compression of a branch, from its gate amplitudes and phases
# against the source amplitude, with the small-signal gain given
proc model::fit_branch {sources gates phases gain} {
    if {[llength $sources] != [llength $gates] || [llength $sources] != [llength $phases] || [llength $sources] < 4} {
        fail "branch: [llength $sources] sources, [llength $gates] gates, [llength $phases] phases, four or more needed"
    }
    if {$gain <= 0} {
        fail "branch: small-signal gain $gain is not positive"
    }
    foreach source $sources gate $gates {
        if {$source <= 0 || $gate <= 0} {
            fail "branch: source $source V or gate $gate V is not positive"
        }
    }
    set peak [tcl::mathfunc::max {*}$gates]
    set cost [list model::driver_cost $sources $gates $gain]
    lassign [minimise $cost [list $peak 2.0] [list [expr {$peak / 5}] 0.5]] point value
    lassign [minimise $cost $point [list [expr {$peak / 20}] 0.1]] point value
    lassign $point swing smoothness

    # phase against the smallest level, through the origin in the compression
    set order [lsort -real -indices $sources]
    set reference [lindex $phases [lindex $order 0]]
    set numerator 0.0
    set denominator 0.0
    foreach source $sources phase $phases {
        set linear [expr {$gain * $source}]
        set compression [expr {1.0 - [rapp $gain $swing $smoothness $source] / $linear}]
        set turn [expr {fmod($phase - $reference + 540.0, 360.0) - 180.0}]
        set numerator [expr {$numerator + $compression * $turn}]
        set denominator [expr {$denominator + $compression * $compression}]
    }
    set clip [expr {$denominator > 1e-9 ? $numerator / $denominator : 0.0}]
    dict create swing_v $swing smoothness $smoothness clip_deg $clip rms [expr {sqrt($value)}]
}
