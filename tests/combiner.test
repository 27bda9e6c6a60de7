package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root design combiner.tcl]

# complex numbers as {re im}, kept apart from the generator's own arithmetic
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br**2 + $bi**2}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc parallel {a b} { cdiv [cmul $a $b] [cadd $a $b] }

# main load by ladder reduction of the transformers' tee models
proc ladder_loads {values} {
    global k1 k2 n1 n2 q_coil rload f0 aux_ratio
    set omega [expr {2 * acos(-1) * $f0}]
    set lp1 [dict get $values lp1]
    set ls1 [expr {$n1**2 * $lp1}]
    set lp2 [dict get $values lp2]
    set ls2 [expr {$n2**2 * $lp2}]
    foreach name {lp1 ls1 lp2 ls2} {
        set l [set $name]
        set z($name) [list [expr {$omega * $l / $q_coil}] [expr {$omega * $l}]]
    }
    set m1 [list 0 [expr {$omega * $k1 * sqrt($lp1 * $ls1)}]]
    set m2 [list 0 [expr {$omega * $k2 * sqrt($lp2 * $ls2)}]]
    set main_cap [list 0 [expr {-1 / ($omega * [dict get $values cmain])}]]
    set aux_cap [list 0 [expr {-1 / ($omega * [dict get $values caux])}]]

    set antenna [cadd [csub $z(ls2) $m2] [list $rload 0]]
    set tm2 [cadd [csub $z(lp2) $m2] [parallel $m2 $antenna]]
    set aux_node [parallel $aux_cap $tm2]

    # back-off: the main current alone
    set centre [parallel $m1 [cadd [csub $z(lp1) $m1] $aux_node]]
    set back [parallel $main_cap [cadd [csub $z(ls1) $m1] $centre]]

    # transfer from the aux current to the main voltage, main port open
    set main_arm [cadd [csub $z(ls1) $m1] $main_cap]
    set centre [parallel $m1 $main_arm]
    set aux_total [parallel $aux_node [cadd [csub $z(lp1) $m1] $centre]]
    set to_centre [cdiv $centre [cadd [csub $z(lp1) $m1] $centre]]
    set to_main [cdiv $main_cap $main_arm]
    set transfer [cmul $aux_total [cmul $to_centre $to_main]]

    set peak [cadd $back [cmul $transfer [list 0 [expr {-$aux_ratio}]]]]
    list $back $peak
}

test combiner-1 {lossless closed form at the architecture's design point} -body {
    set values [lossless 150.0 0.5 1.0 0.85 1.0]
    list [format %.2g [expr {[dict get $values lp2] * 1e9}]] \
        [format %.3g [expr {[dict get $values ct2] * 1e12}]] \
        [format %.3g [expr {[dict get $values lp1] * 1e9}]] \
        [format %.3g [expr {[dict get $values ci2] * 1e12}]] \
        [format %.3g [dict get $values z4]]
} -result {9.2 4.07 17.7 2.36 75}

test combiner-2 {corrected network presents a real main load at back-off and at the peak} -body {
    lassign [ladder_loads $lossy] back peak
    list [expr {abs([lindex $back 1]) < 0.01}] [expr {abs([lindex $peak 1]) < 0.01}] \
        [expr {[lindex $back 0] > [lindex $peak 0] && [lindex $peak 0] > 0}]
} -result {1 1 1}

test combiner-3 {the ladder sees the lossless network's reactance with lossy coils} -body {
    lassign [ladder_loads $ideal] back peak
    format "%.0f %.0f" {*}$back
} -result {215 -44}

test combiner-4 {stage capacitance rows bracket the generator's cdev and cdev_aux by 20%} -body {
    set channel [open [file join $root signoff angdor.toml]]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {![regexp {^spec\]\]\s*\nname = "(stage_cdev[a-z_]*)"} $block -> name]} continue
        regexp {\nmin = ([0-9.eE+-]+)} $block -> low
        regexp {\nmax = ([0-9.eE+-]+)} $block -> high
        set value [expr {$name eq "stage_cdev_aux" ? $cdev_aux : $cdev}]
        lappend found $name [expr {abs($low - 0.8 * $value * 1e12) < 1e-9 && abs($high - 1.2 * $value * 1e12) < 1e-9}]
    }
    set found
} -result {stage_cdev 1 stage_cdev_aux 1}

test combiner-5 {written main node: equal and opposite load angles, checked on the ladder} -body {
    set net [dict get $lossy net]
    set caux [efficiency_peak_aux $net $aux_ratio]
    set cmain [cmain_split $net $caux $aux_ratio]
    lassign [ladder_loads [dict create lp1 [dict get $lossy lp1] lp2 [dict get $lossy lp2] cmain $cmain caux $caux]] back peak
    set angle_back [expr {atan2([lindex $back 1], [lindex $back 0]) * 180 / acos(-1)}]
    set angle_peak [expr {atan2([lindex $peak 1], [lindex $peak 0]) * 180 / acos(-1)}]
    list [expr {abs($angle_back + $angle_peak) < 0.01}] [expr {$angle_back > 5 && $angle_back < 20}] \
        [expr {$cmain < [cmain_for $net $caux]}]
} -result {1 1 1}

cleanupTests
