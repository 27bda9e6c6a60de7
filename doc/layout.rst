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

The schematic's sizes are kept exactly. One finger at each end of every row
is a dummy whose gate is tied to its own diffusion, so LVS drops it as a
shorted device and the extracted netlist keeps it as an off transistor.

.. list-table::
   :header-rows: 1

   * - Device, each half
     - Generator
     - Rows and fingers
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

Floorplan
---------

The stage is two halves that are mirror images about the vertical centre
line. The cell ``stage_half`` is placed once as drawn (gp, dp, on the left)
and once flipped (gn, dn, on the right). In each half the common-source row
sits at the bottom and the three cascode rows above it. The halves are
mirrored, not interdigitated, so each half's drain, source and ground straps
stay in one piece.

Every row has its own p+ guard ring from the generator, with contacts and
metal 1 along its sides. The three cascode rings share their inner sides,
and metal 1 on the outer side ties the cascode rings to the common-source
ring. A single ring around all three cascode rows fails rule LU.2 (n-diffusion
within 15 um of a p-tap) in the middle row.

The stage measures 107.0 um by 61.0 um (GDS bounding box), and signoff's LVS
figure ``stage.area_um2`` is 6525.8 um².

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
     - bottom edge, a bus on each half's outer side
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

The poly contacts of each row are strapped in metal 1 with metal 2 on top.
The common-source gates run out to a 1.2 um metal-2 bus on the half's outer
side. The cascode gates run in to the 2 um metal-2 vcas trunk on the centre
line.

Sign-off
--------

The figures below come from ``signoff run signoff/stage.toml`` at commit
d9827e1, which passed (``SIGNOFF PASS stage``) in 2 min 6 s of wall time. The configuration has the
corners tt, ss_hot (ss, 1.62 V, 105 °C, res and cap high) and ff_cold (ff,
1.98 V, −40 °C, res and cap low).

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
     - 2025 fF and 42422 resistors of wiring (``parasitics = "rc"``)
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

.. list-table::
   :header-rows: 1

   * - Net, each half
     - Lumped resistance (ohm)
   * - drain (dp, dn)
     - 0.122
   * - source, cascode to common source (sp, sn)
     - 0.338
   * - ground
     - 0.249
   * - gate (gp, gn)
     - 22.9
   * - cascode gate
     - 4.50

The resistances are from ``make lumped`` on commit eded811, and 2025 fF of
wiring capacitance is kept. The drain-to-source strap overlap (409 fF a
half) raises the output capacitance that ``stage_cout`` reads from 0.50 to
0.52 pF (main) and from 0.48 to 0.64 pF (auxiliary, biased off), which
``design/combiner.tcl`` now absorbs. At ss_hot de_backoff and gain_backoff
moved from 21.2% and 11.1 dB on the schematic (whole sign-off run of commit
cf6986d) to 21.2% and 10.3 dB on the lumped stage with the combiner
regenerated for it (single sweep run at ss_hot on commit eded811). The
shares of the gate wiring and of the drain capacitance in that loss were not
separated.
