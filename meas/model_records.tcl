set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here rf.tcl]
source [file join $here model_fit.tcl]

proc read_table {path} {
    set rows {}
    foreach line [meas::read_lines $path] {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        if {[llength $line] != 5} {
            model::fail "$path: '$line' is not five fields"
        }
        lappend rows [lmap field $line {model::number $field $path}]
    }
    if {[llength $rows] < 2} {
        model::fail "$path: fewer than two levels"
    }
    return $rows
}

# compression, efficiency and AM-PM from a fine AM-AM table
proc amam {path} {
    set rows [read_table $path]
    set pav [lmap row $rows {lindex $row 0}]
    set pout [lmap row $rows {lindex $row 1}]
    set phase [lmap row $rows {lindex $row 2}]
    set de [lmap row $rows {lindex $row 4}]
    set sat [meas::compression $pav $pout]
    set psat [dict get $sat pout_dbm]
    set position [meas::locate $pout [expr {$psat - 6}]]
    puts "psat_dbm = [format %.3f $psat]"
    puts "pin_sat_dbm = [format %.3f [dict get $sat pin_dbm]]"
    puts "gain_ss_db = [format %.3f [dict get $sat gain_ss_db]]"
    puts "de_sat_pct = [format %.2f [meas::at_position $de [dict get $sat position]]]"
    puts "de_backoff_pct = [format %.2f [meas::at_position $de $position]]"
    puts "gain_backoff_db = [format %.3f [expr {$psat - 6 - [meas::at_position $pav $position]}]]"
    puts "ampm_deg = [format %.3f [meas::ampm $pout $phase $psat 10.0]]"
    set gains [lmap a $pav b $pout {expr {$b - $a}}]
    puts "gain_peak_db = [format %.3f [tcl::mathfunc::max {*}$gains]]"
}

# radix-2 transform in place on lists of real and imaginary parts
proc fft {re im} {
    set count [llength $re]
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set k [expr {$count / 2}]
        while {$k <= $j} {
            set j [expr {$j - $k}]
            set k [expr {$k / 2}]
        }
        set j [expr {$j + $k}]
    }
    for {set size 2} {$size <= $count} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2 * acos(-1) / $size}]
        for {set m 0} {$m < $half} {incr m} {
            set wr [expr {cos($angle * $m)}]
            set wi [expr {sin($angle * $m)}]
            for {set a $m} {$a < $count} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
    list $re $im
}

# Welch spectrum of a complex envelope, Hann window, half-overlapped segments
proc spectrum {re im size} {
    set count [llength $re]
    if {$count < 2 * $size} {
        model::fail "$count samples are too few for segments of $size"
    }
    set window {}
    for {set k 0} {$k < $size} {incr k} {
        lappend window [expr {0.5 - 0.5 * cos(2 * acos(-1) * $k / $size)}]
    }
    set power [lrepeat $size 0.0]
    set segments 0
    for {set start 0} {$start + $size <= $count} {incr start [expr {$size / 2}]} {
        set sr [lmap w $window x [lrange $re $start [expr {$start + $size - 1}]] {expr {$w * $x}}]
        set si [lmap w $window x [lrange $im $start [expr {$start + $size - 1}]] {expr {$w * $x}}]
        lassign [fft $sr $si] fr fi
        set power [lmap p $power a $fr b $fi {expr {$p + $a * $a + $b * $b}}]
        incr segments
    }
    lmap p $power {expr {$p / $segments}}
}

proc band_power {power rate low high} {
    set size [llength $power]
    set sum 0.0
    for {set k 0} {$k < $size} {incr k} {
        set f [expr {($k < $size / 2 ? $k : $k - $size) * $rate / $size}]
        if {$f >= $low && $f < $high} {
            set sum [expr {$sum + [lindex $power $k]}]
        }
    }
    return $sum
}

# adjacent-channel power ratio of both envelopes of a qam record
proc acpr {path rate channel spacing} {
    set columns {in_re {} in_im {} out_re {} out_im {}}
    foreach line [meas::read_lines $path] {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        if {[llength $line] != 4} {
            model::fail "$path: '$line' is not four fields"
        }
        foreach name {in_re in_im out_re out_im} value $line {
            dict lappend columns $name [model::number $value $path]
        }
    }
    foreach side {in out} {
        set power [spectrum [dict get $columns ${side}_re] [dict get $columns ${side}_im] 1024]
        set main [band_power $power $rate [expr {-$channel / 2}] [expr {$channel / 2}]]
        foreach {name offset} [list lower [expr {-$spacing}] upper $spacing] {
            set adjacent [band_power $power $rate [expr {$offset - $channel / 2}] [expr {$offset + $channel / 2}]]
            puts "acpr_${side}_${name}_dbc = [format %.2f [expr {10 * log10($adjacent / $main)}]]"
        }
    }
}

proc main {arguments} {
    lassign $arguments kind path
    switch -- $kind {
        amam { amam $path }
        acpr { acpr $path 80e6 10e6 15e6 }
        default { model::fail "usage: model_records.tcl amam|acpr FILE" }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "model_records: $message"
    exit 1
}
