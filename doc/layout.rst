Layout
======

The output stage (cell ``stage``) is drawn once by ``layout/stage.tcl`` from
the kit's Magic device generators, and the main and the auxiliary stage both
instantiate it. The coils stay lumped models outside the drawn core.
``make layout`` runs the script in Magic in batch and writes
``build/layout/stage.gds``, with the ``.mag`` views beside it.
``doc/stage_layout.png`` is generated from that GDS by ``make plot``
(``layout/plot.py``).

.. image:: stage_layout.png

Devices
-------

The schematic's sizes are kept exactly. ``layout/stage.tcl`` reads the
common-source finger count from ``circuit/stage.spice`` (``nf`` of
``xcsp``) and stops with an error unless ``xcap`` has twice as many
fingers, the finger sizes are the ones below and the count lies between 65
and 90. The floorplan is drawn for that range. One finger at each end of
every row is a dummy whose gate is tied to its own diffusion, so LVS drops
it as a shorted device and the extracted netlist keeps it as an off
transistor. With an odd common-source count the last dummy sits on a drain
column and is tied to sp.

.. list-table::
   :header-rows: 1

   * - Device, each half
     - Generator
     - Rows and fingers at 90
     - Finger
     - Dummy gate tied to
   * - Common source
     - ``sky130_fd_pr__nfet_01v8``
     - 1 row of 90 + 2
     - 10 um by 0.15 um, pitch 0.48 um
     - vss
   * - Cascode
     - ``sky130_fd_pr__nfet_g5v0d10v5``
     - 3 rows of 60 + 2
     - 10 um by 0.5 um, pitch 0.79 um
     - cascode source node

The cascode always takes three rows of even finger counts. When the
common-source count does not divide by three, the spare pairs go to the
middle row or to the two outer rows (70 fingers give 46, 48 and 46). A
shorter row is placed as the same generated cell as the longest, with two
dummies at each end in place of one. Cells of two lengths would meet at
their shared ring sides, where Magic's GDS writer finds parent and child
disagreeing on the thick-oxide marker.

Floorplan
---------

The stage is two halves that are mirror images about the vertical centre
line. The cell ``stage_half`` is placed once as drawn (gp, dp, on the left)
and once flipped (gn, dn, on the right). In each half the common-source row
sits at the bottom and the three cascode rows above it. The halves are
mirrored, not interdigitated, so each half's drain, source and ground straps
stay in one piece. Each half is as wide as its cascode rows, and the
cascode rings end 2.7 um from the centre line.

Every row has its own p+ guard ring from the generator, with contacts and
metal 1 along its sides. The three cascode rings share their inner sides,
and metal 1 on the outer side ties the cascode rings to the common-source
ring. A single ring around all three cascode rows fails rule LU.2 (n-diffusion
within 15 um of a p-tap) in the middle row. The common-source ring lies
0.72 um further from the fingers at top and bottom than the generator puts
it, to make room for the gate contacts.

At 90 fingers the stage measures 107.0 um by 61.0 um (GDS bounding box), and
signoff's LVS figure ``stage.area_um2`` is 6525.8 um².

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - dp, dn
     - met5
     - top edge, a bar over each half's cascode
   * - gp, gn
     - met2
     - bottom edge, a 2.7 um bus on each half's outer side
   * - vcas
     - met2
     - bottom edge, a trunk on the centre line
   * - vss
     - met5
     - bottom, a plate over both common-source rows

Straps
------

Each row carries two metal-2 straps, the drain strap over the upper half of
the fingers and the source strap over the lower half, each fed by via1 along
every diffusion column under it. Above them 21 metal-3 stripes, 1.6 um wide
at a 2.1 um pitch, alternate between two nets. The even stripes carry the
cascode source node from the cascode source straps down to the
common-source drain strap. Over the cascode the odd stripes carry the drains
up, through via3 along their whole length, into a metal-4 plate and the
metal-5 bar at the top edge. Over the common source the odd stripes carry
the sources down into the vss bar on metal 3 and the metal-4 and metal-5
plates. Via stacks under these stripes tie the common-source ring's bottom
side.

The number of stripes follows the width. It is the largest odd number whose
outer stripes stay 0.4 um inside the narrower of the two straps, so 21 at 90
fingers and 15 at 70.

Gate wiring
-----------

The kit's generator contacts 0.15 um gates on alternate ends only (even
fingers below, odd ones above), because a contact head on every finger
would break the poly spacing at the 0.48 um pitch. The script therefore
draws a poly bar 1.05 um tall across each end of the common-source row,
joining the finger ends, with three poly contacts at a 0.36 um pitch on
every finger. Local interconnect, mcon and a metal-1 strip cover each bar,
and one via1 of three cuts on every finger lifts it to a 1.08 um metal-2
strap. Both straps end in a 2.7 um metal-2 bus on the half's outer side,
which runs down to the gp or gn port at the bottom edge. A finger beside a
dummy's generated contact gets none at that end, since the two would be
closer than the poly spacing, and is fed through the bar from its
neighbour. This leaves 88 of the 90 fingers contacted at both ends and
the other two at one end and through 0.48 um of bar. The bar and its
contacts are drawn inside the device's cell, because Magic's GDS writer
reports parent and child disagreeing on the npc layer when they are drawn
in the parent.

The cascode gates, 0.5 um long, carry the generator's contacts at both
ends. Each contact row is strapped in metal 1 with metal 2 on top and runs
in to the 2 um metal-2 vcas trunk on the centre line.

The poly of a 10 um finger is 3.2 kohm (48.2 ohm a square), and fed at both
ends it acts as a twelfth of that, 268 ohm, or 2.98 ohm for 90 fingers in
parallel. That is most of the lumped 4.37 ohm below, against about 0.3 ohm
in the contacts and the poly between channel and bar and 1.1 ohm in the
straps and the bus. Wide metal-2 plates over both bars took the figure to
3.81 ohm but added more gate capacitance than they were worth
(``doc/failures.rst``, Gate plates of the drawn stage).

Sign-off
--------

The figures below come from ``signoff run signoff/stage.toml --out
build/signoff/stage_run`` at commit 4c1b050, which passed (``SIGNOFF PASS
stage``) in 3 min 29 s of wall time on two cores of a shared machine. The
configuration has the corners tt, ss_hot (ss, 1.62 V, 105 °C, res and cap
high) and ff_cold (ff, 1.98 V, −40 °C, res and cap low).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck or in Magic's full rules
       (antenna and density rules not run)
   * - lvs
     - 4 devices and 6 ports match
   * - pex
     - 2074 fF and 47648 resistors of wiring (``parasitics = "rc"``)
   * - faults
     - ``tests/faults/stage_drain_via_row.patch`` (no via2 row on the top
       cascode row's drain strap) caught by lvs

The knee row forces 32 mA into each drain with the gates at 1.2 V and vcas
at 1.5 V (``bench/stage_knee.spice``) on the RC-extracted stage. The wiring
figures (``meas/stage_wiring.tcl``, stretch row) are the drop from each wire's
end to the mean voltage of the finger terminals at its other end, over
32 mA, at the same bias. The extracted resistances do not move with the res
corner, so the wiring is the same at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - ``knee_v`` (V)
     - 0.191
     - 0.269
     - 0.129
     - at most 0.4
   * - drain wiring (ohm)
     - 0.122
     - 0.122
     - 0.122
     -
   * - source wiring, cascode to common source (ohm)
     - 0.338
     - 0.338
     - 0.337
     -
   * - ground wiring (ohm)
     - 0.266
     - 0.266
     - 0.266
     -
   * - wiring a side (ohm)
     - 0.725
     - 0.725
     - 0.725
     - about 1 (stretch)

On the schematic (``signoff sim signoff/stage.toml stage_knee --corner tt
--schematic``, same bench) the knee is 0.161 V at tt, against 0.191 V
extracted.

Other widths
------------

A copy of commit 4c1b050 outside the repository, with ``circuit/stage.spice``
changed there to 70 common-source fingers (700 um) over 140 cascode fingers
(1400 um), was drawn with ``make layout lumped`` and signed off with
``signoff run signoff/stage.toml --out build/signoff/stage_run`` on one
core. It measures 88.0 um by 61.0 um (``stage.area_um2`` 5369.2 um²). DRC,
LVS, pex (1614 fF and 36033 resistors) and the planted fault passed, and the
knee row failed at ss_hot.

.. list-table::
   :header-rows: 1

   * - Figure, 70 fingers
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - ``knee_v`` (V)
     - 0.267
     - 0.405
     - 0.174
     - at most 0.4
   * - wiring a side (ohm)
     - 0.911
     - 0.911
     - 0.911
     - about 1 (stretch)

The knee bench forces the same 32 mA into the narrower device, whose knee at
ss_hot is already 0.342 V on the schematic, against 0.234 V at 90 fingers
(``signoff sim signoff/stage.toml stage_knee --corner ss_hot --schematic``
in each tree). The drawing adds 63 mV to it there, against 35 mV at 90
fingers, because the device sits deeper in its knee. The lumped wiring
of that copy is 0.157 ohm drain, 0.438 ohm source, 0.303 ohm ground,
5.26 ohm gate and 3.80 ohm cascode gate, with 314 fF of drain-to-source strap
overlap a half. A narrower stage has proportionally fewer fingers in
parallel, so its gate resistance rises as its gate capacitance falls. Widths
of 65, 66, 67, 68, 81 and 89 fingers were drawn the same way and passed DRC
and LVS (``signoff run signoff/stage.toml --only drc,lvs``), and the knee was
not run at those widths.

Extracted stage in the macro
----------------------------

Magic's RC extraction holds every finger as its own transistor (556 a stage
against 4) and 42,422 wiring resistors, and with it the macro's benches slow
down far beyond the CI budget: ``signoff sim signoff/angdor.toml quiescent
--corner tt`` took 5.0 s on the schematic, 2 min 15 s with a
capacitance-only extraction, and had not finished when signoff stopped
ngspice after 30 minutes with ``parasitics = "rc"`` (layout of commit
c865abb).

The macro therefore simulates a lumped netlist of the same extraction,
``build/layout/stage_lumped.spice``, which ``make lumped`` (part of ``make
all``) writes with ``layout/lump.tcl`` from ``signoff extract
signoff/stage.toml stage``. Each schematic device stays whole, with the
summed junction areas and perimeters of its fingers. Each net of each half
gets one series resistor, solved from the extracted resistor network with a
unit current shared equally by the fingers' terminals, and the wiring
capacitance is lumped between nets. ``signoff/angdor.toml`` names it as the
stage's ``extracted`` netlist, so signoff matches it against the schematic
and its capacitance against Magic's before any bench uses it, and every
transistor bench of the macro, main and auxiliary stage alike, runs on it.

Magic joins each finger's gate at the centre of its channel, with half the
channel's poly between that node and each contacted end, while the gate
current is drawn all along the finger. A finger fed at one end therefore
acts as a third of its channel resistance, not the half that the centre node
reads, and a finger fed at both ends as a twelfth, not a quarter. In both
cases the centre node reads a sixth of the channel too high, which
``lump.tcl`` takes off each gate, using the poly sheet resistance of the
kit's Magic extraction (48.2 ohm a square). This correction applies to the
common-source and the cascode gates alike.

.. list-table::
   :header-rows: 1

   * - Net, each half
     - Before (ohm)
     - Before, corrected lumping (ohm)
     - Now (ohm)
   * - drain (dp, dn)
     - 0.122
     - 0.122
     - 0.122
   * - source, cascode to common source (sp, sn)
     - 0.338
     - 0.338
     - 0.338
   * - ground
     - 0.249
     - 0.249
     - 0.249
   * - gate (gp, gn)
     - 22.9
     - 17.0
     - 4.37
   * - cascode gate
     - 4.50
     - 3.60
     - 3.60

The first column is the layout and ``lump.tcl`` of commit 010a424, the
second the same layout lumped by ``lump.tcl`` of commit 2e6e349, and the
third commit 4c1b050, each from ``make lumped``. The wiring capacitance kept is 2074 fF
(2025 fF before). The drain-to-source strap overlap stays 409 fF a half.
The gate gains 22 fF to vss and 4 fF to sp a half, to 75 fF and 28 fF, from
the bars, the straps and the wider bus.

.. list-table::
   :header-rows: 1

   * - ``stage_cout`` and ``quiescent`` at tt
     - Before (010a424)
     - Now (4c1b050)
     - Limit
   * - ``cdev_diff_pf`` (pF)
     - 0.521
     - 0.517
     - 0.416 to 0.624
   * - ``cdev_aux_diff_pf`` (pF)
     - 0.642
     - 0.642
     - 0.512 to 0.768
   * - ``cgate_diff_pf`` (pF)
     - 0.595
     - 0.630
     -
   * - ``iq_ma`` (mA)
     - 23.26
     - 23.26
     - at most 25

These come from ``signoff sim signoff/angdor.toml stage_cout --corner tt``
and ``signoff sim signoff/angdor.toml quiescent --corner tt`` with the
lumped netlist of each commit. Part of the rise in ``cgate_diff_pf`` is the
lower gate resistance itself, since the bench reads the imaginary part of
the gate admittance, which a series resistance lowers.

At ss_hot the sweep (``signoff sim signoff/angdor.toml sweep --corner ss_hot
--samples 0``) moved as below from commit 010a424 to commit 4c1b050.

.. list-table::
   :header-rows: 1

   * - ``sweep`` at ss_hot
     - Before (010a424)
     - Now (4c1b050)
     - Limit
   * - ``gain_backoff_db`` (dB)
     - 10.20
     - 10.54
     - at least 10
   * - ``de_backoff_pct`` (%)
     - 20.9
     - 21.2
     - at least 20
   * - ``psat_dbm`` at vpa 1.6 V (dBm)
     - 14.21
     - 14.31
     - at least 12
   * - ``ampm_deg`` (deg)
     - 4.80
     - 5.07
     - at most 10 (stretch)

Earlier, with the gate at 22.9 ohm, the drain-to-source strap overlap raised
the output capacitance that ``stage_cout`` reads from 0.50 to 0.52 pF (main)
and from 0.48 to 0.64 pF (auxiliary, biased off), which
``design/combiner.tcl`` now absorbs. At ss_hot de_backoff and gain_backoff
moved from 21.2% and 11.1 dB on the schematic (whole sign-off run of commit
cf6986d) to 21.2% and 10.3 dB on the lumped stage with the combiner
regenerated for it (single sweep run at ss_hot on commit eded811). The
shares of the gate wiring and of the drain capacitance in that loss were not
separated.

Lumped netlist at 900 MHz
-------------------------

``bench/stage_rf.spice`` runs the stage alone at 900 MHz, once on Magic's
full RC extraction (``layout/stage_rf.toml``, ``parasitics = "rc"``) and
once on the lumped netlist (``layout/stage_rf_lumped.toml``). Both
configurations are run by hand and are not part of CI. The gates are driven
in antiphase from a sine source behind the drivers' output network of the
time (120 ohm, 7 pF coupling and 2 kohm feeds from vgm, where the drivers
now have 10 pF and 1.4 kohm), and the bias block supplies vgm
and vcas. Each drain is fed from vpa through a lossless 7.34 nH coil, and
150 ohm and a copy of the combiner's absorbed capacitor lie across the
drains. The coils resonate 2.13 pF differential, the stage's 0.52 pF and
the capacitor at cap high. One transient of 250 ns at 20 ps steps is run
for each drive level, and every figure is read over the last five cycles
and again over the five cycles ending 100 ns earlier. The drain currents
are summed from the load's branches, and the output power is that of the
drain voltage's fundamental in the 150 ohm. The stage's own fundamental
power, from its drain voltage and currents, agrees with it within 0.01%.

The figures come from the commands below at commit 9a95f6d, at ss_hot
(process ss, vdd 1.62 V, vpa 1.6 V, 105 °C, res and cap high). The drive is the source's differential
amplitude, 0.76 V near back-off and 1.7 V near psat.

.. code-block:: sh

   signoff sim layout/stage_rf.toml stage_rf --corner ss_hot --samples 0 -j 1 --at drive=0.76
   signoff sim layout/stage_rf.toml stage_rf --corner ss_hot --samples 0 -j 1 --at drive=1.7
   signoff sim layout/stage_rf_lumped.toml stage_rf --corner ss_hot --samples 0 -j 1 --at drive=0.76
   signoff sim layout/stage_rf_lumped.toml stage_rf --corner ss_hot --samples 0 -j 1 --at drive=1.7

Phases are taken against a cosine at the source's start, so the source
itself reads −90°. Amplitudes are peak values. The bias block held vgm
between 0.635 V and 0.636 V and vcas between 1.491 V and 1.508 V in every
run.

.. list-table::
   :header-rows: 1

   * - Near back-off (drive 0.76 V)
     - Full
     - Lumped
     - Difference
   * - gate amplitude, differential (V)
     - 0.4923
     - 0.4968
     - +0.9%
   * - gate phase (deg)
     - −122.31
     - −123.58
     - −1.27
   * - dp fundamental current (mA)
     - 8.600
     - 8.779
     - +2.1%
   * - dp current phase (deg)
     - −172.91
     - −170.87
     - +2.04
   * - dn fundamental current (mA)
     - 8.602
     - 8.787
     - +2.1%
   * - dn current phase (deg)
     - 7.10
     - 9.13
     - +2.03
   * - drain amplitude, differential (V)
     - 1.1912
     - 1.2164
     - +2.1%
   * - drain phase, differential (deg)
     - 29.68
     - 31.71
     - +2.03
   * - DC current from vpa (mA)
     - 12.84
     - 13.09
     - +1.9%
   * - fundamental output power (dBm)
     - 6.75
     - 6.93
     - +0.18 dB
   * - CPU time
     - 20.0 min
     - 10 s
     -

.. list-table::
   :header-rows: 1

   * - Near psat (drive 1.7 V)
     - Full
     - Lumped
     - Difference
   * - gate amplitude, differential (V)
     - 1.1074
     - 1.1217
     - +1.3%
   * - gate phase (deg)
     - −122.29
     - −123.37
     - −1.08
   * - dp fundamental current (mA)
     - 17.90
     - 18.00
     - +0.6%
   * - dp current phase (deg)
     - −168.68
     - −167.27
     - +1.41
   * - dn fundamental current (mA)
     - 17.90
     - 18.00
     - +0.6%
   * - dn current phase (deg)
     - 11.31
     - 12.73
     - +1.42
   * - drain amplitude, differential (V)
     - 2.4792
     - 2.4930
     - +0.6%
   * - drain phase, differential (deg)
     - 33.90
     - 35.32
     - +1.42
   * - DC current from vpa (mA)
     - 25.81
     - 26.00
     - +0.7%
   * - fundamental output power (dBm)
     - 13.12
     - 13.16
     - +0.05 dB
   * - CPU time
     - 21.4 min
     - 10 s
     -

CPU time is the user time of each ``signoff sim`` command, one ngspice
thread with KLU, on a machine shared with other runs. A lumped run's
folder was written over about 4 s of its 10 s. The full runs were not
shortened. Between the window 100 ns earlier and the last, no amplitude,
current or bias level in either netlist moved by more than 0.06%, and no
phase by more than 0.01°, the resolution of the printed phases.

Most of the difference is the gate correction that ``lump.tcl`` makes and
the full extraction does not. A copy of ``lump.tcl`` outside the repository
with the poly sheet resistance set to zero lumps the same extraction with
10.32 ohm a gate and 4.50 ohm a cascode gate, in place of 4.37 and 3.60 ohm.
Run with the same commands and ``-D lumped=`` naming that netlist, it
differs from the full extraction by at most 0.92% in any amplitude or
current and 0.50° in any phase, and its output power is 0.08 dB above the
full one near back-off and 0.02 dB below it near psat. The lumping of the
drain, source and ground wiring and of the wiring capacitance therefore
moves these figures by under 1%. The higher gate resistance lowers the
gate amplitude by about 1.1% at both levels, through the driver's source
impedance, and near psat the drain swing follows the gate less. These runs
cannot tell which of the two gate resistances is the physical one.

On the schematic (``--schematic``, same bench) the differential drain
amplitude is 1.352 V at 22.3° near back-off and 2.381 V at 41.2° near psat.
The schematic stage has less output capacitance, so the same load is detuned
for it.
