#!/usr/bin/env tclsh
# parallel-combining-transformer network from equations (1) to (13) of the
# dissertation "Silicon-based RF/mm-wave power amplifiers and transmitters for
# future energy-efficient and broadband communication systems", section 2.2.2,
# solved once for lossless coils and once with each coil's series resistance
#
# usage: tclsh design/combiner.tcl > circuit/combiner.spice

package require math::complexnumbers
namespace import ::math::complexnumbers::complex ::math::complexnumbers::real \
    ::math::complexnumbers::imag ::math::complexnumbers::mod \
    ::math::complexnumbers::+ ::math::complexnumbers::- \
    ::math::complexnumbers::* ::math::complexnumbers::/

set pi [expr {acos(-1)}]

# design point
set f0      900e6
set rload   50.0
set ropt    150.0
set n1      1.0
set k1      0.5
set n2      1.0
set k2      0.85
set q_coil  12.0

# output capacitance of each stage, differential, at its quiescent point on the
# extracted stage (bench/stage_cout.spice; rows stage_cdev and stage_cdev_aux hold them)
set cdev     0.52e-12
set cdev_aux 0.64e-12

# aux current over the main's at the peak, lagging by 90 degrees
set aux_ratio 1.1

# coupling between the two halves of a centre-tapped winding
set k_half  0.7

set w [expr {2 * $pi * $f0}]

# lossless closed form

proc lossless {ropt k1 n1 k2 n2} {
    global w rload

    # TM2 and CT2: the antenna load scaled to ropt/2, (3), (1), (2)
    set lp2 [expr {sqrt($k2**2 * $rload * $ropt / 2 - $rload**2 / $n2**2) / ($w * $n2 * (1 - $k2**2))}]
    set ct2 [expr {($rload**2 + $w**2 * $n2**4 * (1 - $k2**2) * $lp2**2) /
                   ($w**2 * $lp2 * ($rload**2 + $w**2 * $n2**4 * (1 - $k2**2)**2 * $lp2**2))}]
    set z4  [expr {($w**2 * $n2**2 * (1 - $k2**2)**2 * $lp2**2 + $rload**2 / $n2**2) / ($k2**2 * $rload)}]

    # TM1 and the inverter capacitors, (6), (7), (9), (10)
    set ci2 [expr {$n1 / ($w * $k1 * $ropt)}]
    set lp1 [expr {$ropt / ($w * $n1 * (1 / $k1 - $k1))}]
    set ci1 [expr {$k1 / ($w * $n1 * $ropt)}]
    set ct1 [expr {(1 - $k1**2) / ($w * $n1 * $k1 * $ropt)}]

    # capacitance budgets, (12) and (13); the coil models carry no capacitance
    set cmain [expr {1 / ($w * $n1 * $k1 * $ropt)}]
    set caux  [expr {$ci2 + $ct2}]

    dict create lp2 $lp2 ct2 $ct2 z4 $z4 ci2 $ci2 lp1 $lp1 ci1 $ci1 ct1 $ct1 \
        cmain $cmain caux $caux
}

# network with lossy coils

# series impedance of a coil of quality q (Inf for a lossless one)
proc coil {l q} {
    complex [expr {$::w * $l / $q}] [expr {$::w * $l}]
}

proc mutual {l1 l2 k} {
    complex 0 [expr {$::w * $k * sqrt($l1 * $l2)}]
}

proc inverse2 {a b c d} {
    set det [- [* $a $d] [* $b $c]]
    list [/ $d $det] [/ [- $b] $det] [/ [- $c] $det] [/ $a $det]
}

# impedance into the TM2 primary with the antenna on its secondary
proc tm2_input {lp2 k2 n2 q} {
    set ls2 [expr {$n2**2 * $lp2}]
    set zm [mutual $lp2 $ls2 $k2]
    - [coil $lp2 $q] [/ [* $zm $zm] [+ [coil $ls2 $q] [complex $::rload 0]]]
}

# (1) and (2) with coil loss: CT2 cancels the susceptance of the TM2 input,
# and Z4 is the resistance left
proc tm2_match {lp2 k2 n2 q} {
    set y [/ [complex 1 0] [tm2_input $lp2 $k2 $n2 $q]]
    list [expr {-[imag $y] / $::w}] [expr {1 / [real $y]}]
}

# open-circuit impedances between the main node (1) and the aux node (2)
proc network {net cmain caux} {
    dict with net {}
    set ls1 [expr {$n1**2 * $lp1}]
    set m1 [mutual $lp1 $ls1 $k1]
    lassign [inverse2 [coil $ls1 $q] $m1 $m1 [coil $lp1 $q]] y11 y12 y21 y22
    set y11 [+ $y11 [complex 0 [expr {$::w * $cmain}]]]
    set y22 [+ $y22 [complex 0 [expr {$::w * $caux}]]]
    set y22 [+ $y22 [/ [complex 1 0] [tm2_input $lp2 $k2 $n2 $q]]]
    inverse2 $y11 $y12 $y21 $y22
}

# the aux current as a multiple of the main's, lagging by 90 degrees
proc aux_current {ratio} { complex 0 [expr {-$ratio}] }

proc main_load {net cmain caux ratio} {
    lassign [network $net $cmain $caux] z11 z12
    + $z11 [* $z12 [aux_current $ratio]]
}

proc aux_load {net cmain caux ratio} {
    lassign [network $net $cmain $caux] z11 z12 z21 z22
    set ia [aux_current $ratio]
    / [+ $z21 [* $z22 $ia]] $ia
}

# antenna power over the power the two currents deliver
proc passive_efficiency {net cmain caux ratio} {
    dict with net {}
    lassign [network $net $cmain $caux] z11 z12 z21 z22
    set ia [aux_current $ratio]
    set vm [+ $z11 [* $z12 $ia]]
    set va [+ $z21 [* $z22 $ia]]
    set ls2 [expr {$n2**2 * $lp2}]
    set ip2 [/ $va [tm2_input $lp2 $k2 $n2 $q]]
    set is2 [/ [* [mutual $lp2 $ls2 $k2] $ip2] [+ [coil $ls2 $q] [complex $::rload 0]]]
    set pout [expr {[mod $is2]**2 * $::rload}]
    set pin [expr {[real $vm] + [real $va] * [real $ia] + [imag $va] * [imag $ia]}]
    expr {$pout / $pin}
}

# root of a scalar function by the secant method
proc secant {f x0 x1} {
    set f0 [{*}$f $x0]
    for {set i 0} {$i < 100} {incr i} {
        set f1 [{*}$f $x1]
        if {$f1 == $f0} break
        set x2 [expr {$x1 - $f1 * ($x1 - $x0) / ($f1 - $f0)}]
        lassign [list $x1 $f1 $x2] x0 f0 x1
        if {abs($x1 - $x0) < 1e-9 * abs($x1)} { return $x1 }
    }
    error "secant: no root near $x1"
}

proc z4_error {ropt k2 n2 q lp2} {
    expr {[lindex [tm2_match $lp2 $k2 $n2 $q] 1] - $ropt / 2}
}

# main node capacitance that makes the back-off load real, as (12) does without loss
proc cmain_for {net caux} {
    set y [/ [complex 1 0] [main_load $net 0 $caux 0]]
    expr {-[imag $y] / $::w}
}

proc peak_reactance {net ct2 ratio ci2} {
    set caux [expr {$ci2 + $ct2}]
    imag [main_load $net [cmain_for $net $caux] $caux $ratio]
}

# loss-corrected closed form: Z4 stays ropt/2, LP2 and CT2 follow from (1) to (3)
# with coil loss, LP1 from (7); CI2 then makes the peak load real (in place of (6))
# and the main node total makes the back-off load real (in place of (12))
proc corrected {ropt k1 n1 k2 n2 q ratio start} {
    set lp2 [secant [list z4_error $ropt $k2 $n2 $q] [dict get $start lp2] [expr {1.01 * [dict get $start lp2]}]]
    lassign [tm2_match $lp2 $k2 $n2 $q] ct2 z4
    set lp1 [dict get $start lp1]
    set net [dict create lp1 $lp1 k1 $k1 n1 $n1 lp2 $lp2 k2 $k2 n2 $n2 q $q]

    set ci2 [dict get $start ci2]
    set ci2 [secant [list peak_reactance $net $ct2 $ratio] $ci2 [expr {1.01 * $ci2}]]
    set caux [expr {$ci2 + $ct2}]
    set cmain [cmain_for $net $caux]

    dict create lp2 $lp2 ct2 $ct2 z4 $z4 ci2 $ci2 lp1 $lp1 cmain $cmain caux $caux net $net
}

# main node total at which the back-off and peak loads have equal and opposite
# angles; the channel sees |Z|^2/Re(Z), so neither load is left far from real
proc angle_sum {net caux ratio cmain} {
    set back [main_load $net $cmain $caux 0]
    set peak [main_load $net $cmain $caux $ratio]
    expr {atan2([imag $back], [real $back]) + atan2([imag $peak], [real $peak])}
}

proc cmain_split {net caux ratio} {
    set start [cmain_for $net $caux]
    secant [list angle_sum $net $caux $ratio] $start [expr {0.99 * $start}]
}

# for comparison: the aux node total where the back-off efficiency peaks, which
# leaves the peak load reactive but moves least with the mim corners
proc efficiency_peak_aux {net ratio} {
    set golden [expr {(sqrt(5) - 1) / 2}]
    lassign {1e-12 15e-12} low high
    while {$high - $low > 1e-16} {
        set a [expr {$high - $golden * ($high - $low)}]
        set b [expr {$low + $golden * ($high - $low)}]
        if {[passive_efficiency $net 0 $a 0] > [passive_efficiency $net 0 $b 0]} {
            set high $b
        } else {
            set low $a
        }
    }
    expr {($low + $high) / 2}
}

# mim capacitor of value c, square, 2 fF/um2 with a 0.15 um edge
proc mim {c} {
    set side [expr {sqrt($c / 2e-15) - 0.15}]
    format "w=%.2f l=%.2f" $side $side
}

proc fmt {value unit scale} { format "%.4g%s" [expr {$value / $scale}] $unit }

proc ohms {z} { format "%.1f%+.1fj" [real $z] [imag $z] }

proc summary {net cmain caux} {
    global aux_ratio
    set back [main_load $net $cmain $caux 0]
    set peak [main_load $net $cmain $caux $aux_ratio]
    set shunt_back [expr {[mod $back]**2 / [real $back]}]
    set shunt_peak [expr {[mod $peak]**2 / [real $peak]}]
    format "main load [ohms $back] at back-off, [ohms $peak] at the peak, %.1f and %.1f ohm as |z|^2/re(z), ratio %.2f; passive efficiency %.1f%%, %.1f%%" \
        $shunt_back $shunt_peak [expr {$shunt_back / $shunt_peak}] \
        [expr {100 * [passive_efficiency $net $cmain $caux 0]}] \
        [expr {100 * [passive_efficiency $net $cmain $caux $aux_ratio]}]
}

proc write_netlist {} {
    global ropt k1 k2 n1 n2 q_coil f0 cdev cdev_aux aux_ratio k_half ideal lossy

    set lp1 [dict get $lossy lp1]
    set lp2 [dict get $lossy lp2]
    set ls1 [expr {$n1**2 * $lp1}]
    set ls2 [expr {$n2**2 * $lp2}]

    # The aux node is set where back-off efficiency peaks, not where the peak load is
    # real: at 6.2 pF the high mim corner loses 5 points at back-off. The main node
    # then splits the reactance between back-off and the peak, about 0.1 pF below a
    # real back-off load. That leaves the back-off passive efficiency alone and
    # costs the peak's about a point.
    set net [dict get $lossy net]
    set caux [efficiency_peak_aux $net $aux_ratio]
    set cmain [cmain_split $net $caux $aux_ratio]
    set ce1 [expr {$cmain - $cdev}]
    set ce2 [expr {$caux - $cdev_aux}]
    if {$ce1 <= 0 || $ce2 <= 0} {
        puts stderr "device capacitance exceeds the budget: ce1 $ce1 ce2 $ce2"
        exit 1
    }

    # a centre-tapped winding of differential inductance l is two halves coupled
    # by k_half; one plain winding against it gives k_diff = kx sqrt(2 / (1 + k_half))
    set half [expr {2 * (1 + $k_half)}]
    set lh1 [expr {$ls1 / $half}]
    set lh2 [expr {$lp2 / $half}]
    set kx1 [expr {$k1 * sqrt((1 + $k_half) / 2)}]
    set kx2 [expr {$k2 * sqrt((1 + $k_half) / 2)}]
    set loss [expr {$::w / $q_coil}]

    set lossless_net [dict create lp1 [dict get $ideal lp1] k1 $k1 n1 $n1 \
        lp2 [dict get $ideal lp2] k2 $k2 n2 $n2 q $q_coil]

    puts "* combiner: generated by design/combiner.tcl, do not edit"
    puts "* ropt [fmt $ropt {} 1] ohm, k1 $k1, k2 $k2, n1 $n1, n2 $n2, coil q $q_coil at [fmt $f0 meg 1e6]hz, cdev [fmt $cdev p 1e-12]f and [fmt $cdev_aux p 1e-12]f, aux [fmt $aux_ratio {} 1] x main at the peak"
    foreach {title values} [list lossless $ideal corrected $lossy] {
        puts "* $title: z4 [fmt [dict get $values z4] {} 1] ohm, lp2 [fmt [dict get $values lp2] n 1e-9]h, ct2 [fmt [dict get $values ct2] p 1e-12]f, lp1 [fmt [dict get $values lp1] n 1e-9]h, ci2 [fmt [dict get $values ci2] p 1e-12]f, main node [fmt [dict get $values cmain] p 1e-12]f, aux node [fmt [dict get $values caux] p 1e-12]f"
    }
    puts "* lossless values with q $q_coil coils: [summary $lossless_net [dict get $ideal cmain] [dict get $ideal caux]]"
    puts "* corrected values with q $q_coil coils, not used: [summary [dict get $lossy net] [dict get $lossy cmain] [dict get $lossy caux]]"
    puts "* written: aux node [fmt $caux p 1e-12]f at the back-off efficiency peak, main node [fmt $cmain p 1e-12]f for equal and opposite load angles: [summary $net $cmain $caux]"
    puts ".subckt combiner mp mn ap an vpa out vss"
    puts ""
    puts "* tm1 primary across the aux node, secondary centre-tapped to the main stage"
    puts "l1p ap l1px [fmt $lp1 n 1e-9]"
    puts "r1p l1px an [fmt [expr {$loss * $lp1}] {} 1]"
    puts "l1sa mp l1sax [fmt $lh1 n 1e-9]"
    puts "r1sa l1sax vpa [fmt [expr {$loss * $ls1 / 2}] {} 1]"
    puts "l1sb vpa l1sbx [fmt $lh1 n 1e-9]"
    puts "r1sb l1sbx mn [fmt [expr {$loss * $ls1 / 2}] {} 1]"
    puts "k1ab l1sa l1sb $k_half"
    puts "k1pa l1p l1sa [format %.4f $kx1]"
    puts "k1pb l1p l1sb [format %.4f $kx1]"
    puts ""
    puts "* tm2 primary centre-tapped on the aux node, secondary to the antenna"
    puts "l2pa ap l2pax [fmt $lh2 n 1e-9]"
    puts "r2pa l2pax vpa [fmt [expr {$loss * $lp2 / 2}] {} 1]"
    puts "l2pb vpa l2pbx [fmt $lh2 n 1e-9]"
    puts "r2pb l2pbx an [fmt [expr {$loss * $lp2 / 2}] {} 1]"
    puts "l2s out l2sx [fmt $ls2 n 1e-9]"
    puts "r2s l2sx vss [fmt [expr {$loss * $ls2}] {} 1]"
    puts "k2ab l2pa l2pb $k_half"
    puts "k2sa l2s l2pa [format %.4f $kx2]"
    puts "k2sb l2s l2pb [format %.4f $kx2]"
    puts ""
    puts "* absorbed capacitors, differential"
    puts "xce1 mp mn sky130_fd_pr__cap_mim_m3_1 [mim $ce1] m=1"
    puts "xce2 ap an sky130_fd_pr__cap_mim_m3_1 [mim $ce2] m=1"
    puts ".ends combiner"
}

set ideal [lossless $ropt $k1 $n1 $k2 $n2]
set lossy [corrected $ropt $k1 $n1 $k2 $n2 $q_coil $aux_ratio $ideal]

if {[file normalize $argv0] eq [file normalize [info script]]} {
    write_netlist
}
