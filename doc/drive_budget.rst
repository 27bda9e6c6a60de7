Drive budget
============

The drive chain sets the back-off efficiency and the gain, so the stage
width, gate swing, auxiliary bias depth, driver currents, splitter and the
combiner's tuning were chosen together over the corners from the trade
tables below. Every figure is from the sweep bench, settled by its rule
(150 ns of drive, checked against a window 100 ns earlier), with the stage
as the lumped netlist of its RC extraction.

Chosen sizes
------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Stage width, common source and cascode, a side
     - 900 um (nfet_01v8, l 0.15) under 1800 um (nfet_g5v0d10v5, l 0.5),
       gate wiring 4.37 ohm a half as drawn
   * - Splitter
     - one RC-CR section with 1.40 pF, the main on the lead (CR) outputs
       across 150 ohm and the auxiliary on the lag (RC) outputs behind
       141 ohm, which give it 0.87 of the main's drive at 900 MHz and 88
       degrees of lag
   * - Driver current, a side
     - 4.5 mA at tt and 4.3 mA at ss_hot, four sides, from a bias diode on
       a replica of the tail switch
   * - Driver loads
     - 5 units (120 ohm) on both drivers
   * - Coupling to the stage gates
     - 10 pF, with 1.4 kohm gate feeds
   * - Main gate bias
     - replica of 18 of the stage's 180 fingers at 14 units, stage current
       10 times the replica's (3.6 mA at tt)
   * - Auxiliary bias depth
     - below the main by 146 and 164 mV at ff_cold and ss_cold, 136 mV at
       tt, 128 mV at ss_hot and 117 mV at ff_hot_vpa_high; a fifth of its
       drop current from the constant-gm mirror and the rest through a
       resistor from vga
   * - vcas
     - thick diode and 1 kohm at 24 units, 1.49 to 1.62 V
   * - Ropt, differential, a stage
     - 150 ohm (``design/combiner.tcl``)
   * - Combiner nodes, differential
     - aux node 4.74 pF where back-off efficiency peaks, main node 1.855 pF
       for equal and opposite load angles at back-off and at the peak

The main stage's current, the aux's depth and vcas in this table are from
``bias_check`` in ``signoff run signoff/angdor.toml`` on commit 6972b58
(3.64 mA at tt, a depth of 136, 128, 164, 146 and 117 mV and vcas of 1.62,
1.51, 1.51, 1.56 and 1.49 V at tt, ss_hot, ss_cold, ff_cold and
ff_hot_vpa_high). The driver currents are from the margin table
of commit b3d63b5, whose drivers are unchanged.

One Doherty shape over the corners
----------------------------------

Each stage's load is read as V\ :sup:`2`/(2P) of its fundamental power and
its share of the current as its in-phase current 2P/\|V\|, since the port
current also carries the current of the stage's own capacitance, which the
network absorbs. On that reading the tree of commit e4f4f9c already had a
load ratio of 1.38 to 1.46, and its shape moved with the corner. At ss_hot
the auxiliary carried 0.89 of the main's in-phase current at psat, at
ff_cold 1.23. The expansion spanned 3.3 to 6.5 dB and AM-PM 2.9 to 15.5
degrees. Every AM-PM figure on this page was read from the sampled levels
inside the window, without its ends, which reads about half the span.

The table varies one lever at a time from that tree over the four corners
and the crossed corner ff_hot_rc_low (ff, 105 C, vdd 1.62 V, vpa 1.6 V, low
resistors and capacitors). Each candidate is a single run of ``signoff sim
signoff/angdor.toml sweep --corner C --samples 0`` (``--at vpa=1.6`` at the
slow corners, ``crossed/crossed.toml`` at the crossing) on a copy of commit
e4f4f9c with the change named, read again by the sweep's measurement script
of commit 8a75091. A dash marks a corner that was not run. The aux cost is
given at ss_hot only, and only where the aux-off reference of these runs
reached the back-off power below its own 1 dB compression. psat at tt and
ff_cold is at vpa 1.6 V.

.. list-table:: ss_hot (vpa 1.6 V)
   :header-rows: 1

   * - Candidate
     - psat (dBm)
     - de_backoff (%)
     - gain_backoff (dB)
     - Load ratio
     - Aux share
     - Expansion (dB)
     - Aux cost (points)
     - AM-PM (deg)
   * - 0 the tree of commit e4f4f9c
     - 14.12
     - 22.97
     - 12.27
     - 1.38
     - 0.88
     - 3.35
     - 1.51
     - 5.8
   * - 1 aux node 5.0 pF and main node 1.90 pF
     - 14.08
     - 23.16
     - 12.33
     - 1.44
     - 0.84
     - 3.52
     - 1.82
     - 2.4
   * - 2 1 with the aux on the negated lead outputs
     - 14.47
     - 21.05
     - 11.00
     - 1.29
     - 0.92
     - 4.96
     - 4.72
     - 3.1
   * - 3 1 with the aux drop 1.25 times longer
     - 13.75
     - 22.87
     - 12.15
     - 1.42
     - 0.78
     - 3.35
     - -
     - 2.0
   * - 4 1 with the aux depth held over temperature
     - 14.23
     - 23.20
     - 12.45
     - 1.44
     - 0.87
     - 3.63
     - 1.97
     - 2.4
   * - 5 4 with driver pairs of 34 (main) and 46 (aux) fingers
     - 14.42
     - 22.58
     - 11.73
     - 1.40
     - 0.92
     - 3.74
     - -
     - 2.6
   * - 6 0 with the main node 0.1 pF lower
     - 14.07
     - 23.62
     - 12.41
     - 1.41
     - 0.86
     - 3.31
     - 1.90
     - 2.2
   * - 7 0 with the main driver on 6 load units
     - 14.19
     - 22.70
     - 11.67
     - 1.40
     - 0.88
     - 3.38
     - -
     - 5.1
   * - 8 0 with the main replica at 16 units
     - 13.91
     - 22.44
     - 12.51
     - 1.36
     - 0.84
     - 2.50
     - -
     - 5.5
   * - 9 0 with the main node 0.2 pF lower
     - 14.03
     - 23.85
     - 12.45
     - 1.44
     - 0.85
     - 3.40
     - 2.28
     - 2.8
   * - 10 6 with the aux depth held over temperature (built)
     - 14.24
     - 23.69
     - 12.53
     - 1.41
     - 0.90
     - 3.43
     - 2.02
     - 2.8

.. list-table:: The other corners (load ratio, aux share and expansion at each corner's own vpa)
   :header-rows: 1

   * - Candidate
     - Load ratio, ss_cold / tt / ff_cold
     - Aux share, ss_cold / tt / ff_cold
     - Expansion, ss_cold / tt / ff_cold (dB)
     - AM-PM, ff_cold (deg)
     - psat, tt / ff_cold (dBm)
     - ff_hot_rc_low, psat (dBm) / gain_backoff (dB)
   * - 0
     - 1.46 / 1.46 / 1.46
     - 1.07 / 1.11 / 1.22
     - 5.37 / 3.77 / 6.52
     - 15.5
     - 15.81 / 16.36
     - 14.06 / 9.86
   * - 1
     - 1.51 / 1.48 / 1.43
     - 1.01 / 1.05 / 1.16
     - 5.59 / 4.20 / 7.17
     - 8.9
     - 15.86 / 16.43
     - 14.27 / 9.80
   * - 2
     - 1.29 / 1.47 / 1.59
     - 1.04 / 1.06 / 1.13
     - 7.10 / 4.24 / 5.33
     - 20.3
     - 15.87 / 15.99
     - 12.81 / 11.03
   * - 3
     - 1.53 / - / 1.46
     - 0.99 / - / 1.15
     - 5.37 / - / 6.77
     - 9.8
     - - / 16.39
     - -
   * - 4
     - 1.55 / 1.48 / 1.48
     - 0.96 / 1.05 / 1.15
     - 5.08 / 4.13 / 6.63
     - 10.1
     - 15.83 / 16.37
     - 14.61 / 10.16
   * - 5
     - - / - / 1.42
     - - / - / 1.14
     - - / - / 7.05
     - 11.4
     - - / 16.41
     - -
   * - 6
     - 1.50 / 1.49 / 1.45
     - 1.05 / 1.09 / 1.20
     - 5.34 / 3.95 / 7.01
     - 8.9
     - 15.79 / 16.34
     - 14.10 / 9.78
   * - 7
     - - / - / 1.46
     - - / - / 1.17
     - - / - / 6.69
     - 6.9
     - - / 16.34
     - -
   * - 8
     - - / - / 1.45
     - - / - / 1.24
     - - / - / 5.61
     - 15.9
     - - / 16.31
     - -
   * - 9
     - - / 1.51 / 1.45
     - - / 1.08 / 1.17
     - - / 4.27 / 7.53
     - 13.0
     - 15.78 / 16.34
     - -
   * - 10
     - 1.53 / 1.49 / 1.50
     - 0.99 / 1.08 / 1.19
     - 4.83 / 3.87 / 6.45
     - 10.3
     - 15.76 / 16.29
     - 14.48 / 10.14

The combiner's main node is the cheapest lever. Below the value that makes
the back-off load real, the back-off load turns inductive and the peak
load less capacitive. The back-off passive efficiency does not move, since
the node only shunts the main's current source there, and the peak's falls
by about a point (62.4% to 61.5% in the generator's model), while the peak
load falls and the ratio rises (6, 9). The back-off efficiency at ss_hot rose by 0.7 and
0.9 points, and AM-PM at ff_cold fell to 8.9 degrees at 0.1 pF. At 0.2 pF
AM-PM rose again, to 13 degrees at ff_cold and 10.3 at tt, so the built
network sets the node where the back-off and peak loads have equal and
opposite angles at its design point (1.855 pF, 0.12 pF below real). Away
from it the angles part, for example +29 and +7 degrees at ff_cold, the low
MIM corner (``combiner_ac``). A larger aux node (1)
raised the ratio at ss_hot but took the aux's share down there and the
expansion up at the fast corner.

The aux's depth was 104 mV at ss_cold and 154 mV at ss_hot, because its
drop current came from the constant-gm mirror, which rises with
temperature. Taking half of that current through a resistor from vga,
whose voltage falls with temperature as the threshold does, holds the depth
at 136 to 145 mV (4, 10). The hot corners then get more aux, which lifts
the aux's share at ss_hot from 0.86 to 0.90, psat there by 0.17 dB and
the gain at ff_hot_rc_low above 10 dB, and the cold corners less, which
takes the expansion at ss_cold from 5.3 to 4.8 dB. A deeper aux (3) cost
share and psat at ss_hot.

Moving the splitter's sign (2) gives the aux more drive at high resistors
and capacitors, which mends ff_cold (load ratio 1.59, expansion 5.3 dB)
and breaks the slow corners (ratio 1.29, de_backoff 21.1% and gain 11.0 dB
at ss_hot, expansion 7.1 dB at ss_cold) and psat at ff_hot_rc_low
(12.8 dBm). A second RC-CR section would flatten the ratio against the
resistor and capacitor corner, but it costs about 3 dB of gain (the first
cut's two sections gave 7.4 dB at ss_hot, first table below), which
gain_backoff at ss_hot (12.5 dB) cannot spare. More aux driver current
(5) and a lower main driver gain (7) raised the aux's share at ss_hot by at
most 0.03 and cost 0.6 to 0.8 dB of gain there. At psat both gates clip
near 1.1 V differential at the drivers' swing ceiling, and the aux at
105 C has the least current for that swing, so its share at ss_hot stays
near 0.9 whatever the split. The main replica at 16 units (8) took the
expansion at ss_hot to 2.5 dB but psat there to 13.9 dBm, and the
quiescent current at tt past the 24 mA budget.

Candidate 10 is built, with the main node 0.12 pF low rather than the
0.1 pF of its run. Holding the depth over temperature trades the cold
corners: the share at ss_cold falls from 1.05 to 0.99 and AM-PM at ff_cold
rises from 9.0 to 10.3 degrees, for the specification's gain row at the
crossed corner and 0.5 dB less expansion at ss_cold. It raises de_backoff and gain at ss_hot, the load
ratio at every corner (1.41 at ss_hot, 1.50 to 1.53 elsewhere), brings
AM-PM at ff_cold from 15.5 to 10.3 degrees, and meets the gain row at the
crossed corner. It leaves the aux's share at ss_hot (0.90), the load ratio
at ss_hot, the expansion (3.4 to 6.5 dB) and the aux's cost at ss_hot (2.0 points, up from 1.5, because the retuned network
helps the aux-off reference more than the amplifier) short of their
targets. ``doc/failures.rst`` records the attempts.

Candidate 10 was built with 127 ohm on both sides of the splitter, 7 pF
coupling and 2 kohm feeds. For ff_hot_vpa_high the splitter, the coupling
and the depth's law were changed since (``doc/failures.rst``, "Back-off
efficiency at vpa 2.5 V on fast devices at 105 C and vdd 1.62 V"); the
table of chosen sizes above gives the present ones.

Earlier tables
--------------

The first drawn-stage table (nine candidates at ss_hot, commits 7e53c70 to
d631da7, load read as Re(V/I) at the port) chose the single RC-CR section,
a separate auxiliary replica, the combiner at its back-off efficiency peak
and 7 pF coupling capacitors. The first cut's two sections gave 13.35 dBm,
15.8% and 7.4 dB at ss_hot.

The slow-corner margin table (29 candidates at ss_hot and ff_hot_rc_low,
commits 010a424 to 82bf791, load read the same way) chose the 4.37 ohm gate
wiring, the 900 um stage (750 and 800 um lost psat and efficiency), drivers
biased from a replica of their tail switch with five load units each, the
main on the lead and the aux on the lag outputs at 127 ohm and 1.40 pF,
and the main replica at 14 units (candidate 27, built in commit b3d63b5).
Its main replica at 18 and 24 units took the expansion at ss_hot to 2.5 and
1.1 dB but psat at ff_cold and vpa 1.6 V to 12.9 and 10.1 dBm.
