# drawing helpers, coordinates in um
proc um {value} {
    return [format %.3fum $value]
}

proc place {x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
}

proc rect {layer x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    paint $layer
}

proc via {kind x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    sky130::${kind}_draw
}

# mcon and m1 over one side of a generated guard ring
proc ring_metal {x0 y0 x1 y1} {
    rect m1 $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        via mcon [expr {$x0 + 0.5}] [expr {$y0 + 0.03}] [expr {$x1 - 0.5}] [expr {$y1 - 0.03}]
    } else {
        via mcon [expr {$x0 + 0.03}] [expr {$y0 + 0.5}] [expr {$x1 - 0.03}] [expr {$y1 - 0.5}]
    }
}

proc guard_metal {xc yc half_width half_height} {
    set w 0.115
    ring_metal [expr {$xc - $half_width - $w}] [expr {$yc + $half_height - $w}] \
        [expr {$xc + $half_width + $w}] [expr {$yc + $half_height + $w}]
    ring_metal [expr {$xc - $half_width - $w}] [expr {$yc - $half_height - $w}] \
        [expr {$xc + $half_width + $w}] [expr {$yc - $half_height + $w}]
    ring_metal [expr {$xc - $half_width - $w}] [expr {$yc - $half_height - $w}] \
        [expr {$xc - $half_width + $w}] [expr {$yc + $half_height + $w}]
    ring_metal [expr {$xc + $half_width - $w}] [expr {$yc - $half_height - $w}] \
        [expr {$xc + $half_width + $w}] [expr {$yc + $half_height + $w}]
}

# floorplan of one half, the centre line at x = 0
set xh -28.0
set ycs 0.0
set ycas 26.41
set row_pitch 11.93
set rows [list [expr {$ycas - $row_pitch}] $ycas [expr {$ycas + $row_pitch}]]
set bottom -10.5
set top 50.5

# finger pitches and ring offsets as the kit's generator draws them
set cs_pitch 0.48
set cs_fingers 92
set cas_pitch 0.79
set cas_fingers 62

proc finger {pitch count index} {
    global xh
    return [expr {$xh + ($index - ($count - 1) / 2.0) * $pitch}]
}

proc column {pitch count index} {
    global xh
    return [expr {$xh + ($index - $count / 2.0) * $pitch}]
}

# m3 stripes over both devices, even ones carry the cascode source node
set stripe_width 1.6
set stripe_pitch 2.1
set stripe_count 21
proc stripe {k} {
    global xh stripe_pitch stripe_count
    return [expr {$xh + ($k - ($stripe_count - 1) / 2.0) * $stripe_pitch}]
}

# devices in cells of their own, since the generator draws at the origin
# One finger at each end of a row is a dummy tied to its own diffusion.
load stage_cs -silent
snap internal
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    [dict create w 10 l 0.15 nf $cs_fingers m 1 guard 1]]
load stage_cascode -silent
snap internal
sky130::sky130_fd_pr__nfet_g5v0d10v5_draw [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] \
    [dict create w 10 l 0.5 nf $cas_fingers m 1 guard 1]]

load stage_half -silent
snap internal
box values 0 0 0 0
getcell stage_cs child 0 0 parent [um $xh] [um $ycs]
foreach y $rows {
    box values 0 0 0 0
    getcell stage_cascode child 0 0 parent [um $xh] [um $y]
}

# guard rings in metal, tied together on the outer side
set cs_ring_x [expr {($cs_fingers - 1) * $cs_pitch / 2.0 + 0.77 / 2.0 + 0.425}]
set cs_ring_y 5.785
set cas_ring_x [expr {($cas_fingers - 1) * $cas_pitch / 2.0 + 1.08 / 2.0 + 0.525}]
set cas_ring_y [expr {5.44 + 0.525}]
guard_metal $xh $ycs $cs_ring_x $cs_ring_y
foreach y $rows {
    guard_metal $xh $y $cas_ring_x $cas_ring_y
}
rect m1 [expr {$xh - $cas_ring_x - 0.115}] [expr {$ycs + $cs_ring_y - 0.115}] \
    [expr {$xh - $cs_ring_x + 0.115}] [expr {[lindex $rows 0] - $cas_ring_y + 0.115}]

# common source: drains (sp) on even columns, sources (vss) on odd ones, dummy ends tied at the gate
for {set c 0} {$c <= $cs_fingers} {incr c} {
    set x [column $cs_pitch $cs_fingers $c]
    if {$c == 0 || $c == $cs_fingers} {
        continue
    } elseif {$c % 2 == 0} {
        via via1 [expr {$x - 0.13}] [expr {$ycs + 0.35}] [expr {$x + 0.13}] [expr {$ycs + 4.7}]
    } else {
        via via1 [expr {$x - 0.13}] [expr {$ycs - 4.7}] [expr {$x + 0.13}] [expr {$ycs - 0.35}]
    }
}
set cs_strap [expr {$cs_ring_x - 0.35}]
rect m2 [expr {$xh - $cs_strap}] [expr {$ycs + 0.25}] [expr {$xh + $cs_strap}] [expr {$ycs + 4.8}]
rect m2 [expr {$xh - $cs_strap}] [expr {$ycs - 4.8}] [expr {$xh + $cs_strap}] [expr {$ycs - 0.25}]

# cascode: drains (dp) on even columns, sources and dummy ends (sp) on odd ones
set cas_strap [expr {$cas_ring_x - 0.46}]
foreach y $rows {
    for {set c 0} {$c <= $cas_fingers} {incr c} {
        set x [column $cas_pitch $cas_fingers $c]
        if {$c % 2 == 0 && $c > 0 && $c < $cas_fingers} {
            via via1 [expr {$x - 0.13}] [expr {$y + 0.35}] [expr {$x + 0.13}] [expr {$y + 4.7}]
        } else {
            via via1 [expr {$x - 0.13}] [expr {$y - 4.7}] [expr {$x + 0.13}] [expr {$y - 0.35}]
        }
    }
    rect m2 [expr {$xh - $cas_strap}] [expr {$y + 0.25}] [expr {$xh + $cas_strap}] [expr {$y + 4.8}]
    rect m2 [expr {$xh - $cas_strap}] [expr {$y - 4.8}] [expr {$xh + $cas_strap}] [expr {$y - 0.25}]
}

# dummy gates
# The 0.15 um gates take their poly contacts on alternate sides, so the first
# dummy is contacted below and the last one above.
set x [finger $cs_pitch $cs_fingers 0]
rect m1 [expr {$x - 0.355}] [expr {$ycs - 5.39}] [expr {$x + 0.355}] [expr {$ycs - 4.95}]
set x [finger $cs_pitch $cs_fingers [expr {$cs_fingers - 1}]]
rect m1 [expr {$x - 0.355}] [expr {$ycs + 4.95}] [expr {$x + 0.355}] [expr {$ycs + 5.39}]
foreach y $rows {
    foreach side {-1 1} {
        set x [finger $cas_pitch $cas_fingers 0]
        rect m1 [expr {$x - 0.51}] [expr {$y + $side * 4.95}] $x [expr {$y + $side * 5.39}]
        set x [finger $cas_pitch $cas_fingers [expr {$cas_fingers - 1}]]
        rect m1 $x [expr {$y + $side * 4.95}] [expr {$x + 0.51}] [expr {$y + $side * 5.39}]
    }
}

# common source gates: m1 over the poly contacts, m2 out to the gate bus on the outer side
set gate_bus [expr {$xh - $cas_ring_x + 0.9}]
foreach {side first last} [list 1 1 [expr {$cs_fingers - 3}] -1 2 [expr {$cs_fingers - 2}]] {
    set x0 [finger $cs_pitch $cs_fingers $first]
    set x1 [finger $cs_pitch $cs_fingers $last]
    rect m1 [expr {$x0 - 0.145}] [expr {$ycs + $side * 5.145}] [expr {$x1 + 0.145}] [expr {$ycs + $side * 5.405}]
    via via1 [expr {$x0 - 0.1}] [expr {$ycs + $side * 5.145}] [expr {$x1 + 0.1}] [expr {$ycs + $side * 5.405}]
    rect m2 $gate_bus [expr {$ycs + $side * 5.095}] [expr {$x1 + 0.1}] [expr {$ycs + $side * 5.455}]
}
rect m2 $gate_bus $bottom [expr {$gate_bus + 1.2}] [expr {$ycs + 5.455}]

# cascode gates: m1 over each row of poly contacts, m2 in to the vcas trunk on the centre line
set x0 [finger $cas_pitch $cas_fingers 1]
set x1 [finger $cas_pitch $cas_fingers [expr {$cas_fingers - 2}]]
set gate_rows {}
foreach y $rows {
    lappend gate_rows [list [expr {$y - 5.405}] [expr {$y - 5.145}]] [list [expr {$y + 5.145}] [expr {$y + 5.405}]]
}
foreach span $gate_rows {
    lassign $span y0 y1
    set yc [expr {($y0 + $y1) / 2.0}]
    rect m1 [expr {$x0 - 0.23}] $y0 [expr {$x1 + 0.23}] $y1
    via via1 [expr {$x0 - 0.1}] [expr {$yc - 0.13}] [expr {$x1 + 0.1}] [expr {$yc + 0.13}]
    rect m2 [expr {$x0 - 0.1}] [expr {$yc - 0.18}] 0 [expr {$yc + 0.18}]
}
rect m2 -1.0 $bottom 0 [expr {[lindex $rows 2] + 5.455}]

# m3 stripes: cascode source to common-source drain, cascode drain up, common-source source down
set half_stripe [expr {$stripe_width / 2.0}]
set cas_bottom [expr {[lindex $rows 0] + 0.25}]
for {set k 0} {$k < $stripe_count} {incr k} {
    set x [stripe $k]
    set xa [expr {$x - $half_stripe}]
    set xb [expr {$x + $half_stripe}]
    set va [expr {$xa + 0.05}]
    set vb [expr {$xb - 0.05}]
    if {$k % 2 == 0} {
        rect m3 $xa [expr {$ycs + 0.25}] $xb [expr {[lindex $rows 2] - 0.25}]
        via via2 $va [expr {$ycs + 0.35}] $vb [expr {$ycs + 4.7}]
        foreach y $rows {
            via via2 $va [expr {$y - 4.7}] $vb [expr {$y - 0.35}]
        }
    } else {
        rect m3 $xa $cas_bottom $xb $top
        foreach y $rows {
            via via2 $va [expr {$y + 0.35}] $vb [expr {$y + 4.7}]
        }
        via via3 $va [expr {$cas_bottom + 0.1}] $vb [expr {$top - 0.4}]

        rect m3 $xa $bottom $xb [expr {$ycs - 0.25}]
        via via2 $va [expr {$ycs - 4.7}] $vb [expr {$ycs - 0.35}]
        # ring tie under the vss stripes
        via via1 [expr {$va + 0.05}] [expr {$ycs - $cs_ring_y - 0.145}] [expr {$vb - 0.05}] [expr {$ycs - $cs_ring_y + 0.115}]
        via via2 [expr {$va + 0.05}] [expr {$ycs - $cs_ring_y - 0.155}] [expr {$vb - 0.05}] [expr {$ycs - $cs_ring_y + 0.125}]
    }
}

# drain plate on m4 and the drain bar on m5 along the top edge
set plate [expr {$stripe_count * $stripe_pitch / 2.0}]
rect m4 [expr {$xh - $plate}] [expr {$cas_bottom - 0.05}] [expr {$xh + $plate}] $top
rect m5 [expr {$xh - $plate + 0.5}] [expr {$top - 6.0}] [expr {$xh + $plate - 0.5}] $top
via via4 [expr {$xh - $plate + 0.8}] [expr {$top - 5.6}] [expr {$xh + $plate - 0.8}] [expr {$top - 0.4}]

# vss bar on m3 along the bottom edge, and m4 and m5 plates over the common source,
# met by the other half on the centre line
set bar_left [expr {$xh - $cas_ring_x - 0.2}]
set plate_top [expr {$ycs + 5.0}]
rect m3 $bar_left $bottom 0 [expr {$bottom + 4.0}]
rect m4 $bar_left $bottom 0 $plate_top
rect m5 $bar_left $bottom 0 $plate_top
via via3 [expr {$bar_left + 0.3}] [expr {$bottom + 0.3}] -0.3 [expr {$bottom + 3.7}]
for {set k 1} {$k < $stripe_count} {incr k 2} {
    set x [stripe $k]
    via via3 [expr {$x - $half_stripe + 0.05}] [expr {$bottom + 4.2}] [expr {$x + $half_stripe - 0.05}] [expr {$ycs - 0.35}]
}
via via4 [expr {$bar_left + 0.5}] [expr {$bottom + 0.5}] -0.5 [expr {$plate_top - 0.5}]

# top cell: the half and its mirror image
load stage -silent
snap internal
box values 0 0 0 0
getcell stage_half child 0 0 parent 0 0
box values 0 0 0 0
getcell stage_half h child 0 0 parent 0 0

# ports, each on a piece of metal of its own in the top cell
set port_index 0
foreach {name layer x y} [list \
        gp m2 [expr {$gate_bus + 0.6}] [expr {$bottom + 0.5}] \
        gn m2 [expr {-$gate_bus - 0.6}] [expr {$bottom + 0.5}] \
        dp m5 $xh [expr {$top - 1.0}] \
        dn m5 [expr {-$xh}] [expr {$top - 1.0}] \
        vcas m2 0 [expr {$bottom + 0.5}] \
        vss m5 0 [expr {$bottom + 2.0}]] {
    rect $layer [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    label $name c $layer
    port make [incr port_index]
}

# the GDS is kept only when Magic reported nothing while writing it
file mkdir build/layout
select top cell
puts "stage: [expr {[box width] * 0.005}] um x [expr {[box height] * 0.005}] um"
gds write build/layout/stage_new.gds
if {[feedback count] > 0} {
    puts stderr "stage: [feedback count] feedback entries while writing the GDS"
    quit -noprompt
}
file rename -force build/layout/stage_new.gds build/layout/stage.gds
cd build/layout
writeall force stage stage_half stage_cs stage_cascode
quit -noprompt
