namespace eval meas {
    variable f0 900e6
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # a step may wander this far from the mean before the file is resampled or refused
    variable step_exact 1e-3
    variable step_limit 0.2
}

proc meas::fail {message} {
    return -level 2 -code error -errorcode {MEAS} $message
}

proc meas::run_folder {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR does not name a run folder"
    }
    return $env(SIGNOFF_DIR)
}

proc meas::number {text where} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        fail "$where: '$text' is not a number"
    }
    scan $text %g value
    if {abs($value) > 1e300} {
        fail "$where: '$text' is out of range"
    }
    return $value
}

proc meas::read_lines {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    return $lines
}

proc meas::read_data {path} {
    set lines [read_lines $path]

    set rows {}
    set header {}
    set seen {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line}]} {
            fail "$path:$line_number: unreadable line"
        }
        if {$header eq ""} {
            set header [list {*}$line]
            continue
        }
        if {[llength $line] != [llength $header]} {
            fail "$path:$line_number: [llength $line] fields under a header of [llength $header]"
        }

        # one pass over the whole line first, since checking field by field is slow on long runs
        if {[regexp {^[-+.0-9eE \t]*$} $line] && ![regexp {[eE]\+?[0-9]{3}|(^|\s)[-+]?0[0-9]} $line]} {
            set row [lmap field $line {
                if {![string is double -strict $field]} {
                    number $field "$path:$line_number"
                }
                set field
            }]
        } else {
            set row [lmap field $line {number $field "$path:$line_number"}]
        }
        lappend rows $row
    }
    if {$header eq ""} {
        fail "$path: empty file"
    }
    if {[lindex $header 0] ne "time"} {
        fail "$path: first column is '[lindex $header 0]', not time"
    }
    foreach name $header {
        if {[dict exists $seen $name]} {
            fail "$path: column $name appears twice"
        }
        dict set seen $name 1
    }
    if {[llength $rows] < 2} {
        fail "$path: fewer than two rows of data"
    }

    set columns [dict create]
    set index 0
    foreach name $header {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $index]
        }
        dict set columns $name $values
        incr index
    }

    set data [dict create file $path names $header columns $columns]
    return [uniform_time $data]
}

# ngspice prints time to nine digits, so even linearized files show a small ripple in the step
proc meas::uniform_time {data} {
    variable step_exact
    variable step_limit
    set path [dict get $data file]
    set time [dict get $data columns time]
    set count [llength $time]
    set first [lindex $time 0]
    set last [lindex $time end]
    set previous $first
    set steps {}
    foreach t [lrange $time 1 end] {
        if {$t <= $previous} {
            fail "$path: time is not increasing at $t s"
        }
        lappend steps [expr {$t - $previous}]
        set previous $t
    }
    set step [expr {($last - $first) / ($count - 1)}]
    set deviation 0.0
    foreach dt $steps {
        set deviation [expr {max($deviation, abs($dt - $step) / $step)}]
    }
    dict set data step $step
    if {$deviation <= $step_exact} {
        return $data
    }
    if {$deviation > $step_limit} {
        fail "$path: time step varies by [format %.0f [expr {100 * $deviation}]]% of its mean; linearize before wrdata"
    }

    set grid {}
    for {set k 0} {$k < $count} {incr k} {
        lappend grid [expr {$first + $k * $step}]
    }
    dict for {name values} [dict get $data columns] {
        if {$name eq "time"} continue
        dict set data columns $name [resample $time $values $grid]
    }
    dict set data columns time $grid
    return $data
}

proc meas::resample {time values grid} {
    set result {}
    set k 0
    set last [expr {[llength $time] - 2}]
    foreach t $grid {
        while {$k < $last && [lindex $time [expr {$k + 1}]] < $t} {
            incr k
        }
        set ta [lindex $time $k]
        set tb [lindex $time [expr {$k + 1}]]
        set xa [lindex $values $k]
        set xb [lindex $values [expr {$k + 1}]]
        lappend result [expr {$xa + ($xb - $xa) * ($t - $ta) / ($tb - $ta)}]
    }
    return $result
}

proc meas::column {data name} {
    if {![dict exists $data columns $name]} {
        fail "[dict get $data file]: no column $name"
    }
    return [dict get $data columns $name]
}

proc meas::columns_like {data pattern} {
    lsearch -all -inline -glob [dict get $data names] $pattern
}

# window of whole cycles ending at the last sample, as lists of time and value
proc meas::window {data name cycles frequency} {
    if {![string is integer -strict $cycles] || $cycles < 1} {
        fail "cycle count '$cycles' is not a positive integer"
    }
    if {$frequency <= 0} {
        fail "frequency $frequency is not positive"
    }
    set time [column $data time]
    set values [column $data $name]
    set span [expr {double($cycles) / $frequency}]
    set stop [lindex $time end]
    set start [expr {$stop - $span}]
    set available [expr {($stop - [lindex $time 0]) * $frequency}]

    # a run of exactly N cycles can read a hair short after nine-digit printing
    if {$available < $cycles * (1 - 1e-6)} {
        fail "[dict get $data file]: [format %.2f $available] cycles of [expr {$frequency / 1e6}] MHz, $cycles whole cycles asked for"
    }

    set k [expr {[llength $time] - 1}]
    while {$k > 0 && [lindex $time [expr {$k - 1}]] > $start} {
        incr k -1
    }
    set window_time {}
    set window_values {}
    if {$k > 0 && [lindex $time $k] > $start} {
        set ta [lindex $time [expr {$k - 1}]]
        set tb [lindex $time $k]
        set xa [lindex $values [expr {$k - 1}]]
        set xb [lindex $values $k]
        lappend window_time $start
        lappend window_values [expr {$xa + ($xb - $xa) * ($start - $ta) / ($tb - $ta)}]
    }
    lappend window_time {*}[lrange $time $k end]
    lappend window_values {*}[lrange $values $k end]
    return [list $window_time $window_values]
}

proc meas::mean {data name {cycles 5} {frequency {}}} {
    variable f0
    if {$frequency eq ""} {
        set frequency $f0
    }
    lassign [window $data $name $cycles $frequency] time values
    set sum 0.0
    set previous_t [lindex $time 0]
    set previous_x [lindex $values 0]
    foreach t [lrange $time 1 end] x [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($x + $previous_x) * ($t - $previous_t)}]
        set previous_t $t
        set previous_x $x
    }
    return [expr {$sum / ([lindex $time end] - [lindex $time 0])}]
}

# Fourier integral of the piecewise-linear waveform over whole cycles. Linear
# interpolation scales a tone by sinc^2(w dt/2), so that factor is divided out
# to keep coarse steps from reading low.
proc meas::fundamental {data name {cycles 5} {frequency {}}} {
    variable f0
    if {$frequency eq ""} {
        set frequency $f0
    }
    lassign [window $data $name $cycles $frequency] time values
    set w [expr {2 * acos(-1) * $frequency}]
    set re 0.0
    set im 0.0
    set ta [lindex $time 0]
    set xa [lindex $values 0]
    set ca [expr {cos($w * $ta)}]
    set sa [expr {sin($w * $ta)}]
    foreach tb [lrange $time 1 end] xb [lrange $values 1 end] {
        set h [expr {$tb - $ta}]
        set cb [expr {cos($w * $tb)}]
        set sb [expr {sin($w * $tb)}]
        set slope [expr {($xb - $xa) / $h}]

        # integral of (xa + slope (t - ta)) exp(-j w t) over [ta, tb]
        set dc [expr {$cb - $ca}]
        set ds [expr {$sb - $sa}]
        set re [expr {$re + $xa * $ds / $w + $slope * ($h * $sb / $w + $dc / ($w * $w))}]
        set im [expr {$im + $xa * $dc / $w + $slope * ($h * $cb / $w - $ds / ($w * $w))}]

        set ta $tb
        set xa $xb
        set ca $cb
        set sa $sb
    }
    set span [expr {[lindex $time end] - [lindex $time 0]}]
    set half [expr {$w * [dict get $data step] / 2}]
    set sinc [expr {sin($half) / $half}]
    set scale [expr {2 / ($span * $sinc * $sinc)}]
    set re [expr {$re * $scale}]
    set im [expr {$im * $scale}]
    set amplitude [expr {hypot($re, $im)}]
    set phase [expr {atan2($im, $re) * 180 / acos(-1)}]
    return [list $amplitude $phase]
}

proc meas::minimum {data name {cycles 5} {frequency {}}} {
    variable f0
    if {$frequency eq ""} {
        set frequency $f0
    }
    lassign [window $data $name $cycles $frequency] time values
    return [tcl::mathfunc::min {*}$values]
}

proc meas::maximum {data name {cycles 5} {frequency {}}} {
    variable f0
    if {$frequency eq ""} {
        set frequency $f0
    }
    lassign [window $data $name $cycles $frequency] time values
    return [tcl::mathfunc::max {*}$values]
}

# the same data cut off the given time before its last sample, for a settling check
proc meas::earlier {data seconds} {
    if {![string is double -strict $seconds] || $seconds <= 0} {
        fail "time offset '$seconds' is not a positive number"
    }
    set time [column $data time]
    set stop [expr {[lindex $time end] - $seconds}]
    set count 0
    foreach t $time {
        if {$t > $stop * (1 + 1e-12)} break
        incr count
    }
    if {$count < 2} {
        fail "[dict get $data file]: nothing [format %g [expr {$seconds * 1e9}]] ns before the last sample"
    }
    dict for {name values} [dict get $data columns] {
        dict set data columns $name [lrange $values 0 [expr {$count - 1}]]
    }
    return $data
}
