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

# sizes from the schematic, so that the drawing follows its width
proc device_sizes {path name} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] ne $name} continue
        set sizes [dict create]
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set sizes $key $value
        }
        foreach key {nf w l} {
            if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]]} {
                error "stage: $name in $path has no numeric $key"
            }
        }
        return $sizes
    }
    error "stage: no $name in $path"
}

set cs_sizes [device_sizes circuit/stage.spice xcsp]
set cas_sizes [device_sizes circuit/stage.spice xcap]
set cs_nf [dict get $cs_sizes nf]
if {![string is integer -strict $cs_nf] || $cs_nf < 65 || $cs_nf > 90} {
    error "stage: xcsp has nf=$cs_nf, and the floorplan is drawn for 65 to 90 fingers"
}
if {[dict get $cs_sizes w] != 10 * $cs_nf || [dict get $cs_sizes l] != 0.15} {
    error "stage: xcsp is not $cs_nf fingers of 10 um by 0.15 um"
}
if {[dict get $cas_sizes nf] != 2 * $cs_nf || [dict get $cas_sizes w] != 20 * $cs_nf || [dict get $cas_sizes l] != 0.5} {
    error "stage: xcap is not [expr {2 * $cs_nf}] fingers of 10 um by 0.5 um"
}

# cascode in three rows of even finger counts, the spare pairs in the middle row or the outer two
# A shorter row is drawn in the same generated cell as the longest, with one more
# dummy at each end, since cells of two lengths give Magic's GDS writer parent and
# child disagreeing on the thick-oxide marker where their rings meet.
set share [expr {$cs_nf / 3}]
set cas_rows [lrepeat 3 [expr {2 * $share}]]
switch [expr {$cs_nf % 3}] {
    1 { lset cas_rows 1 [expr {2 * $share + 2}] }
    2 { lset cas_rows 0 [expr {2 * $share + 2}]; lset cas_rows 2 [expr {2 * $share + 2}] }
}

# finger pitches and ring offsets as the kit's generator draws them, one dummy at each end of a row
set cs_pitch 0.48
set cs_fingers [expr {$cs_nf + 2}]
set cas_pitch 0.79
set cas_fingers [expr {[tcl::mathfunc::max {*}$cas_rows] + 2}]

# Three rows of poly contacts at each end of the common-source fingers need the ring
# 0.72 um further out than the generator puts it.
set gate_contact_rows 3
set gate_contact_pitch 0.36
set gate_contact_span [expr {0.17 + ($gate_contact_rows - 1) * $gate_contact_pitch}]
set cs_guard_y [expr {0.175 + $gate_contact_span}]
set cs_ring_x [expr {($cs_fingers - 1) * $cs_pitch / 2.0 + 0.77 / 2.0 + 0.425}]
set cs_ring_y [expr {5.44 + $cs_guard_y}]
set cas_ring_x [expr {($cas_fingers - 1) * $cas_pitch / 2.0 + 1.08 / 2.0 + 0.525}]
set cas_ring_y [expr {5.44 + 0.525}]

# floorplan of one half, the centre line at x = 0 and 2.7 um from the cascode rings
set xh [expr {-($cas_ring_x + 2.84)}]
set ycs 0.0
set ycas 26.41
set row_pitch 11.93
set rows [list [expr {$ycas - $row_pitch}] $ycas [expr {$ycas + $row_pitch}]]
set bottom -10.5
set top 50.5

proc finger {pitch count index} {
    global xh
    return [expr {$xh + ($index - ($count - 1) / 2.0) * $pitch}]
}

proc column {pitch count index} {
    global xh
    return [expr {$xh + ($index - $count / 2.0) * $pitch}]
}

# m3 stripes over both devices, even ones carry the cascode source node
set cs_strap [expr {$cs_ring_x - 0.35}]
set cas_strap [expr {$cas_ring_x - 0.46}]
set stripe_width 1.6
set stripe_pitch 2.1
set stripe_count [expr {2 * int((min($cs_strap, $cas_strap) - 1.2) / $stripe_pitch) + 1}]
proc stripe {k} {
    global xh stripe_pitch stripe_count
    return [expr {$xh + ($k - ($stripe_count - 1) / 2.0) * $stripe_pitch}]
}

# devices in cells of their own, since the generator draws at the origin
# One finger at each end of a row is a dummy tied to its own diffusion.
load stage_cs -silent
snap internal
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    [dict create w 10 l 0.15 nf $cs_fingers m 1 guard 1 set_y_to_guard [format %.3f $cs_guard_y]]]

# common-source gate contacts: a poly bar over each end of the fingers, three
# contacts on every finger, li and m1
# They are drawn in the device's cell, because Magic's GDS writer finds parent and
# child disagreeing on the npc layer when the bar is drawn in the parent. The
# generator contacts the 0.15 um gates on alternate ends, even fingers below and odd
# ones above. A finger beside a dummy's contact gets none at that end, where the two
# would break the poly spacing, and is fed through the bar from its neighbour.
proc device_x {index} {
    global cs_fingers cs_pitch
    return [expr {($index - ($cs_fingers - 1) / 2.0) * $cs_pitch}]
}

set last_dummy [expr {$cs_fingers - 1}]
set last_side [expr {$last_dummy % 2 ? 1 : -1}]
set gate_contacts [dict create]
foreach side {1 -1} {
    set left_dummy [expr {$side == -1}]
    set right_dummy [expr {$side == $last_side}]
    set first [expr {$left_dummy ? 2 : 1}]
    set last [expr {$right_dummy ? $cs_nf - 1 : $cs_nf}]
    set y0 [expr {$side * 5.145}]
    set y1 [expr {$side * (5.235 + $gate_contact_span)}]
    dict set gate_contacts $side [list $first $last $y0 $y1]

    rect poly [expr {[device_x 1] - ($left_dummy ? 0.075 : 0.165)}] [expr {$side * 5.11}] \
        [expr {[device_x $cs_nf] + ($right_dummy ? 0.075 : 0.165)}] [expr {$side * (5.27 + $gate_contact_span)}]
    for {set index $first} {$index <= $last} {incr index} {
        place [expr {[device_x $index] - 0.085}] [expr {$side * 5.19}] [expr {[device_x $index] + 0.085}] [expr {$side * (5.19 + $gate_contact_span)}]
        paint pc
        paint mcon
    }
    rect li [expr {[device_x $first] - 0.165}] [expr {$side * 5.19}] [expr {[device_x $last] + 0.165}] [expr {$side * (5.19 + $gate_contact_span)}]
    rect m1 [expr {[device_x $first] - 0.145}] $y0 [expr {[device_x $last] + 0.145}] $y1
}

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
rect m2 [expr {$xh - $cs_strap}] [expr {$ycs + 0.25}] [expr {$xh + $cs_strap}] [expr {$ycs + 4.8}]
rect m2 [expr {$xh - $cs_strap}] [expr {$ycs - 4.8}] [expr {$xh + $cs_strap}] [expr {$ycs - 0.25}]

# cascode: drains (dp) and sources (sp) alternate from the first real finger, dummy ends on sp
foreach y $rows count $cas_rows {
    set dummies [expr {($cas_fingers - $count) / 2}]
    for {set c 0} {$c <= $cas_fingers} {incr c} {
        set x [column $cas_pitch $cas_fingers $c]
        if {($c - $dummies) % 2 == 1 && $c > $dummies && $c < $cas_fingers - $dummies} {
            via via1 [expr {$x - 0.13}] [expr {$y + 0.35}] [expr {$x + 0.13}] [expr {$y + 4.7}]
        } else {
            via via1 [expr {$x - 0.13}] [expr {$y - 4.7}] [expr {$x + 0.13}] [expr {$y - 0.35}]
        }
    }
    rect m2 [expr {$xh - $cas_strap}] [expr {$y + 0.25}] [expr {$xh + $cas_strap}] [expr {$y + 4.8}]
    rect m2 [expr {$xh - $cas_strap}] [expr {$y - 4.8}] [expr {$xh + $cas_strap}] [expr {$y - 0.25}]
}

# dummy gates
# With an odd finger count the last common-source dummy sits on a drain column and
# is tied to sp.
set x [finger $cs_pitch $cs_fingers 0]
rect m1 [expr {$x - 0.355}] [expr {$ycs - 5.39}] [expr {$x + 0.355}] [expr {$ycs - 4.95}]
set x [finger $cs_pitch $cs_fingers $last_dummy]
rect m1 [expr {$x - 0.355}] [expr {$ycs + $last_side * 4.95}] [expr {$x + 0.355}] [expr {$ycs + $last_side * 5.39}]
foreach y $rows count $cas_rows {
    set dummies [expr {($cas_fingers - $count) / 2}]
    set left [finger $cas_pitch $cas_fingers 0]
    set right [finger $cas_pitch $cas_fingers [expr {$cas_fingers - 1}]]
    set dummy_span [expr {($dummies - 1) * $cas_pitch}]
    foreach side {-1 1} {
        rect m1 [expr {$left - 0.51}] [expr {$y + $side * 4.95}] [expr {$left + $dummy_span}] [expr {$y + $side * 5.39}]
        rect m1 [expr {$right - $dummy_span}] [expr {$y + $side * 4.95}] [expr {$right + 0.51}] [expr {$y + $side * 5.39}]
    }
}

# common-source gates: via1 on every contacted finger, m2 straps on both sides of the
# row joined by a bus on the outer side
foreach side {1 -1} {
    lassign [dict get $gate_contacts $side] first last y0 y1
    for {set index $first} {$index <= $last} {incr index} {
        set x [finger $cs_pitch $cs_fingers $index]
        via via1 [expr {$x - 0.13}] [expr {$ycs + $y0}] [expr {$x + 0.13}] [expr {$ycs + $y1}]
    }
}
set bus_outer [expr {$xh - $cas_ring_x - 0.115}]
set bus_inner [expr {$xh - $cs_ring_x + 0.05}]
set strap_inner [expr {$xh + $cs_ring_x - 0.5}]
set strap_outer [expr {5.285 + $gate_contact_span}]
rect m2 $bus_outer [expr {$ycs + 5.095}] $strap_inner [expr {$ycs + $strap_outer}]
rect m2 $bus_outer [expr {$ycs - $strap_outer}] $strap_inner [expr {$ycs - 5.095}]
rect m2 $bus_outer $bottom $bus_inner [expr {$ycs + $strap_outer}]

# cascode gates: m1 over each row of poly contacts, m2 in to the vcas trunk on the centre line
foreach y $rows count $cas_rows {
    set dummies [expr {($cas_fingers - $count) / 2}]
    set x0 [finger $cas_pitch $cas_fingers $dummies]
    set x1 [finger $cas_pitch $cas_fingers [expr {$cas_fingers - 1 - $dummies}]]
    foreach yc [list [expr {$y - 5.275}] [expr {$y + 5.275}]] {
        rect m1 [expr {$x0 - 0.23}] [expr {$yc - 0.13}] [expr {$x1 + 0.23}] [expr {$yc + 0.13}]
        via via1 [expr {$x0 - 0.1}] [expr {$yc - 0.13}] [expr {$x1 + 0.1}] [expr {$yc + 0.13}]
        rect m2 [expr {$x0 - 0.1}] [expr {$yc - 0.18}] 0 [expr {$yc + 0.18}]
    }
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
        gp m2 [expr {($bus_outer + $bus_inner) / 2.0}] [expr {$bottom + 0.5}] \
        gn m2 [expr {-($bus_outer + $bus_inner) / 2.0}] [expr {$bottom + 0.5}] \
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
puts "stage: [format %.2f [expr {[box width] * 0.005}]] um x [format %.2f [expr {[box height] * 0.005}]] um"
gds write build/layout/stage_new.gds
if {[feedback count] > 0} {
    puts stderr "stage: [feedback count] feedback entries while writing the GDS"
    quit -noprompt
}
file rename -force build/layout/stage_new.gds build/layout/stage.gds
cd build/layout
writeall force stage stage_half stage_cs stage_cascode
quit -noprompt
