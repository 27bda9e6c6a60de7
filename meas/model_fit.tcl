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

# fundamental amplitude of an odd static curve driven by a cosine, by table lookup
proc model::describing {x y amplitude {points 64}} {
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {2 * acos(-1) * ($k + 0.5) / $points}]
        set sum [expr {$sum + [lookup $x $y [expr {$amplitude * cos($angle)}]] * cos($angle)}]
    }
    expr {2 * $sum / $points}
}

proc model::lookup {x y value} {
    if {$value < [lindex $x 0] || $value > [lindex $x end]} {
        fail "[format %g $value] lies outside the table's [format %g [lindex $x 0]] to [format %g [lindex $x end]]"
    }
    set low 0
    set high [expr {[llength $x] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $x $middle] <= $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set xa [lindex $x $low]
    set xb [lindex $x $high]
    set ya [lindex $y $low]
    expr {$ya + ([lindex $y $high] - $ya) * ($value - $xa) / ($xb - $xa)}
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

# small-signal gain, swing limit and smoothness of a driver's describing function
proc model::fit_driver {x y} {
    if {[llength $x] != [llength $y] || [llength $x] < 11} {
        fail "driver table: [llength $x] inputs against [llength $y] outputs"
    }
    set span [expr {min(-[lindex $x 0], [lindex $x end])}]
    if {$span <= 0} {
        fail "driver table does not straddle zero input"
    }
    set small [expr {$span / 100}]
    set gain [expr {[describing $x $y $small] / $small}]
    if {$gain <= 0} {
        fail "driver table: small-signal gain [format %g $gain] is not positive"
    }
    set amplitudes {}
    set fundamentals {}
    for {set k 1} {$k <= 40} {incr k} {
        set a [expr {$span * $k / 40.0}]
        lappend amplitudes $a
        lappend fundamentals [describing $x $y $a]
    }
    set peak [tcl::mathfunc::max {*}$fundamentals]
    set cost [list model::driver_cost $amplitudes $fundamentals $gain]
    lassign [minimise $cost [list $peak 2.0] [list [expr {$peak / 5}] 0.5]] point value
    lassign [minimise $cost $point [list [expr {$peak / 20}] 0.1]] point value
    lassign $point swing smoothness
    dict create gain $gain swing_v $swing smoothness $smoothness rms [expr {sqrt($value)}]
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
