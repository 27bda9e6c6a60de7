namespace eval meas {
    # windows after the kick, and the least first peak that shows the kick took place
    variable kick_early 5e-9
    variable kick_late 20e-9
    variable kick_span 5e-9
    variable kick_floor 1e-3
}

# the kick schedule written by the deck: "condition probe time" a line
proc meas::read_kicks {path} {
    set lines [read_lines $path]

    set kicks [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 3} {
            fail "$path:$line_number: not condition, probe and time"
        }
        lassign $line condition probe time
        if {$line_number == 1 && $condition eq "condition"} continue
        set time [number $time "$path:$line_number"]
        if {[dict exists $kicks $condition $probe]} {
            fail "$path:$line_number: $condition $probe kicked twice"
        }
        dict set kicks $condition $probe $time
    }
    if {[dict size $kicks] == 0} {
        fail "$path: no kicks"
    }
    return $kicks
}

# value of a uniformly sampled column at any time inside the data
proc meas::sample {data values time} {
    set times [dict get $data columns time]
    set first [lindex $times 0]
    set step [dict get $data step]
    set position [expr {($time - $first) / $step}]
    set k [expr {int(floor($position))}]
    set last [expr {[llength $values] - 1}]
    if {$k < 0 || $k > $last || ($k == $last && $position > $last + 1e-6)} {
        fail "[dict get $data file]: [format %.4g $time] s is outside the data"
    }
    if {$k == $last} {
        return [lindex $values $last]
    }
    set fraction [expr {$position - $k}]
    set xa [lindex $values $k]
    set xb [lindex $values [expr {$k + 1}]]
    expr {$xa + $fraction * ($xb - $xa)}
}

# First peak, late envelope and their ratio for a kick at time. With a period, the
# response is taken against itself one period earlier, so that the drive and its
# harmonics drop out and only a component away from them is left.
proc meas::kick_decay {data name time {period 0}} {
    variable kick_early
    variable kick_late
    variable kick_span
    variable kick_floor
    set values [column $data $name]
    set times [column $data time]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$period < 0} {
        fail "period $period is negative"
    }
    set stop [expr {$time + $kick_late + $kick_span}]
    if {$time - $period < $first || $stop > $last * (1 + 1e-9)} {
        fail "[dict get $data file]: $name needs data from [format %.4g [expr {$time - $period}]] s to [format %.4g $stop] s"
    }

    set baseline [sample $data $values $time]
    set peak 0.0
    set late 0.0
    foreach t $times x $values {
        if {$t < $time} continue
        if {$t > $stop} break
        set elapsed [expr {$t - $time}]
        if {$elapsed > $kick_early && $elapsed < $kick_late} continue
        if {$period > 0} {
            set response [expr {$x - [sample $data $values [expr {$t - $period}]]}]
        } else {
            set response [expr {$x - $baseline}]
        }
        if {$elapsed <= $kick_early} {
            set peak [expr {max($peak, abs($response))}]
        } else {
            set late [expr {max($late, abs($response))}]
        }
    }
    if {$peak < $kick_floor} {
        fail "[dict get $data file]: $name answers the kick at [format %.4g $time] s with [format %.3g $peak], under the [format %.3g $kick_floor] that shows a kick"
    }
    list $peak $late [expr {$late / $peak}]
}

proc meas::swing {data name} {
    set values [column $data $name]
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}
