namespace eval model {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc model::fail {message} {
    return -level 2 -code error -errorcode {MODEL} $message
}

# each argument a {re im} pair of numbers
proc model::check_phasors {what args} {
    foreach phasor $args {
        if {[llength $phasor] != 2 || ![string is double -strict [lindex $phasor 0]] || ![string is double -strict [lindex $phasor 1]]} {
            fail "$what: '$phasor' is not a phasor"
        }
    }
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

# rows of numbers that a simulator log prints behind a tag, each of a given count
proc model::read_rows {path tag count} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set rows {}
    foreach line $lines {
        if {[lindex [split [string trim $line]] 0] ne $tag} continue
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != $count} {
            fail "$path: '$line' holds [llength $fields] numbers, $count expected"
        }
        lappend rows [lmap field $fields {number $field "$path: $tag"}]
    }
    if {[llength $rows] == 0} {
        fail "$path: no $tag rows"
    }
    return $rows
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
        set sum_im [expr {$sum_im - 2 * $current * sin($angle) / $points}]
    }
    list $sum_re $sum_im
}

proc model::quasi_static {law bias amplitude vds {drain 0.0} {drain_deg 0.0}} {
    lassign [quasi_phasor $law $bias $amplitude $vds $drain $drain_deg] re im
    expr {hypot($re, $im)}
}

# Scale and turn of a stage's gate drive under drive. At each level the gate amplitude is scaled until the
# law's fundamental, with the drain swinging as measured, equals the side current measured at 900 MHz, and
# the turn is what the measured current leads the law's. The result is a table in the gate amplitude.
# Levels whose current is below least are left out. vds is one drain voltage or one a level, and drains
# holds each level's drain amplitude and its phase against the gate, or is empty.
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
    if {[llength $used] < 2} {
        fail "stage drive: [llength $used] levels carry [format %.3g $least] A or more, two are needed"
    }

    # by amplitude, each turn unwrapped against the one before
    set order [lsort -real -indices $used]
    set amplitudes {}
    set gains {}
    set turns {}
    foreach k $order {
        set degree [lindex $degrees $k]
        if {[llength $turns] > 0} {
            set degree [expr {$degree - 360.0 * round(($degree - [lindex $turns end]) / 360.0)}]
        }
        lappend amplitudes [lindex $used $k]
        lappend gains [lindex $scales $k]
        lappend turns $degree
    }
    dict create amplitudes $amplitudes gains $gains degrees $turns scales $scales
}

# scale and turn in degrees of a stage's gate drive at a gate amplitude, linear between the table's
# amplitudes and held beyond its ends
proc model::rf_scale {drive amplitude} {
    set amplitudes [dict get $drive amplitudes]
    set gains [dict get $drive gains]
    set degrees [dict get $drive degrees]
    if {$amplitude <= [lindex $amplitudes 0]} {
        return [list [lindex $gains 0] [lindex $degrees 0]]
    }
    for {set k 1} {$k < [llength $amplitudes]} {incr k} {
        set upper [lindex $amplitudes $k]
        if {$amplitude <= $upper} {
            set lower [lindex $amplitudes [expr {$k - 1}]]
            set weight [expr {($amplitude - $lower) / ($upper - $lower)}]
            set previous [expr {$k - 1}]
            return [list [expr {[lindex $gains $previous] + $weight * ([lindex $gains $k] - [lindex $gains $previous])}] \
                [expr {[lindex $degrees $previous] + $weight * ([lindex $degrees $k] - [lindex $degrees $previous])}]]
        }
    }
    list [lindex $gains end] [lindex $degrees end]
}

# Output capacitance of one side against its drain voltage: the cascode's junctions, and the internal
# node's capacitance that joins the drain once the cascode leaves saturation near edge_v.
proc model::output_capacitance {output vds} {
    dict with output {}
    set edge [expr {($vds - $edge_v) / $width_v}]
    set step [expr {$edge > 40 ? 0.0 : 1.0 / (1 + exp($edge))}]
    expr {$saturated_f * (1 + max($vds, 0.0) / $junction_v) ** (-$grading) + $triode_f * $step}
}

proc model::output_from {point} {
    lassign $point saturated junction grading triode edge width
    dict create saturated_f [expr {1e-12 * exp($saturated)}] junction_v [expr {exp($junction)}] grading $grading \
        triode_f [expr {1e-12 * exp($triode)}] edge_v $edge width_v [expr {exp($width)}]
}

proc model::output_cost {vds capacitance point} {
    if {[lindex $point 2] < 0 || [lindex $point 2] > 2} {
        return 1e30
    }
    set output [output_from $point]
    set sum 0.0
    foreach v $vds c $capacitance {
        set sum [expr {$sum + ([output_capacitance $output $v] / $c - 1) ** 2}]
    }
    expr {$sum / [llength $vds]}
}

# output capacitance of one side fitted to its values against the drain voltage
proc model::fit_output {vds capacitance} {
    if {[llength $vds] != [llength $capacitance] || [llength $vds] < 12} {
        fail "output capacitance: [llength $vds] voltages and [llength $capacitance] values, twelve or more needed"
    }
    foreach v $vds c $capacitance {
        if {![string is double -strict $v] || ![string is double -strict $c] || $c <= 0} {
            fail "output capacitance: '$c' at '$v' V is not a positive capacitance"
        }
    }
    set order [lsort -real -indices $vds]
    set low [lindex $capacitance [lindex $order 0]]
    set high [lindex $capacitance [lindex $order end]]
    if {$low <= $high} {
        fail "output capacitance: [format %.3g $low] F at the lowest drain voltage is no more than [format %.3g $high] F at the highest"
    }
    set start [list [expr {log(1.3e12 * $high)}] [expr {log(0.7)}] 0.3 [expr {log(1e12 * ($low - $high))}] \
        [expr {0.15 * [lindex $vds [lindex $order end]]}] [expr {log(0.1)}]]
    set steps {0.2 0.5 0.1 0.2 0.1 0.5}
    set cost [list model::output_cost $vds $capacitance]
    lassign [minimise $cost $start $steps] point value
    lassign [minimise $cost $point [lmap step $steps {expr {$step / 5}}]] point value
    set output [output_from $point]
    dict set output rms [expr {sqrt($value)}]
    return $output
}

# least squares by the normal equations, rows of the design matrix against the right-hand side
proc model::least_squares {rows rhs} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] != [llength $rhs] || [llength $rows] < $count} {
        fail "least squares: [llength $rows] rows and [llength $rhs] values for $count unknowns"
    }
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $rhs {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line $sum
        lappend matrix $line
    }
    set scale 0.0
    foreach line $matrix {
        foreach value [lrange $line 0 end-1] {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set k 0} {$k < $count} {incr k} {
        set best $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $best $k])} {
                set best $i
            }
        }
        set line [lindex $matrix $k]
        lset matrix $k [lindex $matrix $best]
        lset matrix $best $line
        set pivot [lindex $matrix $k $k]
        if {abs($pivot) <= 1e-12 * $scale} {
            fail "least squares: $count unknowns are not determined by [llength $rows] rows"
        }
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / $pivot}]
            for {set j $k} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set solution [lrepeat $count 0.0]
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $matrix $k $count]
        for {set j [expr {$k + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $matrix $k $j] * [lindex $solution $j]}]
        }
        lset solution $k [expr {$sum / [lindex $matrix $k $k]}]
    }
    return $solution
}

# Part of the differential drain phasor that reaches a stage's gate, as a complex quadratic in the gate
# amplitude with the drain held. At each level the gate with the drain held (forward) and with it swinging
# (loaded) are taken at the same source, and the difference is fitted against the loaded drain phasor,
# each level weighted by its gate amplitude. Phasors are {re im} pairs.
proc model::fit_feedback {forward loaded drains} {
    set count [llength $forward]
    if {[llength $loaded] != $count || [llength $drains] != $count || $count < 3} {
        fail "feedback: $count forward gates, [llength $loaded] loaded gates, [llength $drains] drains, three or more needed"
    }
    set rows {}
    set rhs {}
    set amplitudes {}
    foreach held $forward swinging $loaded drain $drains {
        check_phasors feedback $held $swinging $drain
        lassign $held held_re held_im
        lassign $swinging loaded_re loaded_im
        lassign $drain drain_re drain_im
        set amplitude [expr {hypot($held_re, $held_im)}]
        if {$amplitude <= 0} {
            fail "feedback: a forward gate of zero"
        }
        set weight [expr {1.0 / $amplitude}]
        set row_re {}
        set row_im {}
        foreach power {0 1 2} {
            set term [expr {$weight * $amplitude ** $power}]
            lappend row_re [expr {$term * $drain_re}] [expr {-$term * $drain_im}]
            lappend row_im [expr {$term * $drain_im}] [expr {$term * $drain_re}]
        }
        lappend rows $row_re $row_im
        lappend rhs [expr {$weight * ($loaded_re - $held_re)}] [expr {$weight * ($loaded_im - $held_im)}]
        lappend amplitudes $amplitude
    }
    lassign [least_squares $rows $rhs] re_0 im_0 re_1 im_1 re_2 im_2
    dict create re_0 $re_0 re_1 $re_1 re_2 $re_2 im_0 $im_0 im_1 $im_1 im_2 $im_2 \
        low_v [tcl::mathfunc::min {*}$amplitudes] high_v [tcl::mathfunc::max {*}$amplitudes]
}

# Fundamental phasor of one side's current under the model's equations, against the gate's phase. The gate
# is scaled and turned by the drive table, the drain carries its fundamental and harmonics (drains, a list of
# amplitude and phase against the gate, harmonic 1 first, each phase k times the gate's), and the current
# that the output capacitance carries beyond its value at vds is added.
proc model::side_current {law output drive bias amplitude vds drains {points 64}} {
    if {$amplitude <= 0} {
        fail "side current: gate amplitude $amplitude is not positive"
    }
    set harmonics {}
    foreach drain $drains {
        if {[llength $drain] != 2 || ![string is double -strict [lindex $drain 0]] || ![string is double -strict [lindex $drain 1]]} {
            fail "side current: drain harmonic '$drain' is not an amplitude and a phase"
        }
        lassign $drain size degrees
        lappend harmonics $size [expr {$degrees * acos(-1) / 180}]
    }
    if {[llength $harmonics] == 0} {
        fail "side current: no drain fundamental"
    }
    lassign [rf_scale $drive $amplitude] scale turn
    set turn [expr {$turn * acos(-1) / 180}]
    set gate [expr {0.5 * $scale * $amplitude}]
    set omega [expr {2 * acos(-1) * 900e6}]
    set rest [output_capacitance $output $vds]
    set sum_re 0.0
    set sum_im 0.0
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {2 * acos(-1) * $k / $points}]
        set voltage $vds
        set slope 0.0
        set order 1
        foreach {size phase} $harmonics {
            set voltage [expr {$voltage + $size * cos($order * $angle + $phase)}]
            set slope [expr {$slope - $order * $size * sin($order * $angle + $phase)}]
            incr order
        }
        set current [expr {[stage_current $law [expr {$bias + $gate * cos($angle + $turn)}] $voltage]
            + $omega * ([output_capacitance $output $voltage] - $rest) * $slope}]
        set sum_re [expr {$sum_re + 2 * $current * cos($angle) / $points}]
        set sum_im [expr {$sum_im - 2 * $current * sin($angle) / $points}]
    }
    list $sum_re $sum_im
}

# Output admittance of a side under drive beyond its value at rest, which the combiner's matrix holds, as a
# complex quadratic in the gate amplitude with no constant term: the measured current less the model's,
# against the drain's fundamental, by least squares with each level weighted by its measured current.
# Levels below least are left out. Phasors are {re im} pairs.
proc model::fit_admittance {amplitudes measured predicted drains {least 1e-3}} {
    set count [llength $amplitudes]
    if {[llength $measured] != $count || [llength $predicted] != $count || [llength $drains] != $count} {
        fail "admittance: $count amplitudes, [llength $measured] measured, [llength $predicted] predicted, [llength $drains] drains"
    }
    set rows {}
    set rhs {}
    set used {}
    foreach amplitude $amplitudes taken $measured model $predicted drain $drains {
        check_phasors admittance $taken $model $drain
        lassign $taken taken_re taken_im
        lassign $model model_re model_im
        lassign $drain drain_re drain_im
        set size [expr {hypot($taken_re, $taken_im)}]
        if {$size < $least} continue
        set weight [expr {1.0 / $size}]
        set row_re {}
        set row_im {}
        foreach power {1 2} {
            set term [expr {$weight * $amplitude ** $power}]
            lappend row_re [expr {$term * $drain_re}] [expr {-$term * $drain_im}]
            lappend row_im [expr {$term * $drain_im}] [expr {$term * $drain_re}]
        }
        lappend rows $row_re $row_im
        lappend rhs [expr {$weight * ($taken_re - $model_re)}] [expr {$weight * ($taken_im - $model_im)}]
        lappend used $amplitude
    }
    if {[llength $used] < 2} {
        fail "admittance: [llength $used] levels carry [format %.3g $least] A or more, two are needed"
    }
    lassign [least_squares $rows $rhs] g_1 b_1 g_2 b_2
    dict create g_1 $g_1 g_2 $g_2 b_1 $b_1 b_2 $b_2 high_v [tcl::mathfunc::max {*}$used]
}

# Gain and phase of a branch from the source to its gate at each level of the held chain, ordered by the
# source amplitude, each phase unwrapped against the one below
proc model::branch_table {sources gates phases} {
    set count [llength $sources]
    if {[llength $gates] != $count || [llength $phases] != $count || $count < 2} {
        fail "branch: $count sources, [llength $gates] gates, [llength $phases] phases, two or more needed"
    }
    foreach source $sources gate $gates phase $phases {
        if {![string is double -strict $source] || ![string is double -strict $gate] || ![string is double -strict $phase]} {
            fail "branch: source '$source', gate '$gate' or phase '$phase' is not a number"
        }
        if {$source <= 0 || $gate <= 0} {
            fail "branch: source $source V or gate $gate V is not positive"
        }
    }
    set amplitudes {}
    set gains {}
    set degrees {}
    foreach k [lsort -real -indices $sources] {
        set source [lindex $sources $k]
        if {[llength $amplitudes] > 0 && $source <= [lindex $amplitudes end]} {
            fail "branch: two levels at a source of [format %.4g $source] V"
        }
        set degree [lindex $phases $k]
        if {[llength $degrees] > 0} {
            set degree [expr {$degree - 360.0 * round(($degree - [lindex $degrees end]) / 360.0)}]
        }
        lappend amplitudes $source
        lappend gains [expr {[lindex $gates $k] / $source}]
        lappend degrees $degree
    }
    dict create sources $amplitudes gains $gains degrees $degrees
}
