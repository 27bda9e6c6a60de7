Drive budget
============

The drive chain sets the back-off efficiency and the gain, so stage width,
gate swing, auxiliary bias depth, driver currents and the splitter were
chosen together at ss_hot (vpa 1.6 V, vdd 1.62 V, 105 C, slow resistors and
capacitors), from the trade table below. Every figure is from the sweep
bench on the schematic, settled by the rule of the sweep (150 ns of drive,
checked against a window 100 ns earlier).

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
     - one RC-CR section (127 ohm, 1.40 pF), the main on the lead (CR)
       outputs and the auxiliary on the lag (RC) outputs
   * - Driver current, a side
     - 4.5 mA at tt and 4.3 mA at ss_hot, four sides, from a bias diode on
       a replica of the tail switch
   * - Driver loads
     - 5 units (120 ohm) on both drivers
   * - Coupling to the stage gates
     - 7 pF, with 2 kohm gate feeds
   * - Main gate bias
     - replica of 18 of the stage's 180 fingers at 14 units, stage current
       10 times the replica's (3.6 mA at tt)
   * - Auxiliary bias depth
     - 130 mV at tt, 154 mV at ss_hot, below the main (``bias_check``)
   * - vcas
     - thick diode and 1 kohm at 24 units, 1.49 to 1.62 V
   * - Ropt, differential, a stage
     - 150 ohm (``design/combiner.tcl``)

Trade table at ss_hot
---------------------

This is the table of the first drawn-stage build. The margin at the slow
corner was chosen later from the table that follows it.

Each candidate differs from the one above it by the change named. The first
cut's figures are from the whole sign-off run of commit 7e53c70. The others
are single runs of ``signoff sim signoff/angdor.toml sweep --corner ss_hot``
on copies of the tree: candidates 2 and 3 on commit 0533628, 4 on d03b364
(sweep starting at -20 dBm), 5 on 5c04555, 6 to 9 on 5c04555 with the bias
of d631da7, and 9 is d631da7 itself. The quiescent current is at tt from
``quiescent``. A dash marks a figure the run did not give (the reference
sweep of that run did not reach the back-off power).

.. list-table::
   :header-rows: 1

   * - Candidate
     - Psat (dBm)
     - Aux to main current at psat
     - Load ratio
     - Aux cost (points)
     - de_backoff (%)
     - gain_backoff (dB)
     - Quiescent at tt (mA)
   * - 1 first cut: two sections, aux 109 mV below the main, first-cut
       combiner, 4 pF coupling
     - 13.35
     - 0.84
     - 1.26 (tt)
     - 3.3 (tt)
     - 15.8
     - 7.4
     - 23.1
   * - 2 one section, separate auxiliary replica 144 mV below the main
     - 13.90
     - 0.88
     - 1.34
     - -
     - 16.9
     - 9.5
     - 22.8
   * - 3 splitter capacitors 1.3 times larger
     - 14.02
     - 0.89
     - 1.22
     - -
     - 16.4
     - 8.8
     - 22.8
   * - 4 candidate 2 with the combiner at its back-off efficiency peak and
       vcas at 1.5 V
     - 14.17
     - 1.02
     - 1.21
     - -
     - 20.3
     - 10.4
     - 22.8
   * - 5 main quiescent current 1.67 times larger
     - 14.28
     - 1.03
     - 1.22
     - 3.2
     - 20.1
     - 11.9
     - 25.3
   * - 6 candidate 4 with the main replica at ratio 10 and vcas at 24 units
     - 14.22
     - 1.02
     - 1.22
     - 3.7
     - 20.4
     - 10.4
     - 23.3
   * - 7 auxiliary drop resistor 1.5 times longer (deeper class C)
     - 13.49
     - 0.90
     - 1.20
     - 2.6
     - 20.0
     - 9.8
     - 23.3
   * - 8 candidate 6 with vgm, vga and vcas decoupled
     - 14.27
     - 1.02
     - 1.22
     - 3.7
     - 20.5
     - 10.4
     - 23.3
   * - 9 coupling 7 pF (chosen)
     - 14.54
     - 1.06
     - 1.24
     - 3.5
     - 21.2
     - 11.1
     - 23.3

The single section gains about 3.6 dB at the driver gates against the two
sections (``drive_ac`` at tt, -0.4 dB against +3.1 dB from the source's
EMF to the main gates) and keeps 90 degrees at every corner. Its amplitude
ratio moves with the passives: the auxiliary gets 1.19 of the main drive at
ss_hot and 0.64 at ff_cold, which is the direction that holds psat at the
slow corner. The combiner retune gave the largest single step in back-off
efficiency. Candidate 5 breaks the quiescent limit, and the deeper
auxiliary of candidate 7 lowers the aux's cost but takes psat, the back-off
efficiency and the gain down with it.

The drivers cut off at the psat drive in every candidate. Psat is 3 dB of
compression from the small-signal gain, and the class-AB main expands by
about 5 dB before it compresses (gain 5.1 dB at -32 dBm, 10.5 dB near the
back-off point at ss_hot), so the psat drive lies 8 dB into the drivers'
compression. ``doc/failures.rst`` records the attempts.

After the stage was drawn, the splitter's capacitors went from 1.35 to
1.40 pF to hold psat at ss with low resistors and capacitors. The whole
sign-off run of commit c596726 read 10.20 dB of gain_backoff, 20.90%
de_backoff and 14.21 dBm psat at ss_hot with them; the table above was made
with 1.35 pF (``doc/failures.rst``, Crossed corners with low resistors and
capacitors).

Margin at the slow corner
-------------------------

With every row met, ss_hot held 0.9 points of de_backoff and 0.2 dB of
gain_backoff above the specification. The table below varies the levers of
that margin one at a time at ss_hot: the stage's gate wiring, the stage
width against the driver current, the main bias density, the auxiliary
depth, the drivers' bias and loads, and the splitter. Every candidate
carries psat and gain_backoff at the crossed corner ff, 105 C, vdd 1.62 V,
vpa 1.6 V with low resistors and capacitors (ff_hot_rc_low), which moves the
other way, and the quiescent current at tt.

Each figure is a single run on a copy of the tree with the change named,
made from commits 010a424 to 82bf791, whose circuits are those of 010a424.
The stage is the lumped netlist of the drawn stage, scaled with the width
where the width changes, with the gate wiring set as named. The ss_hot
figures are from ``signoff sim signoff/angdor.toml sweep --corner ss_hot
--at vpa=1.6 --samples 0``, the crossed figures from ``signoff sim
crossed/crossed.toml sweep --corner ff_hot_rc_low``, the ff_cold psat from
the sweep at ff_cold and vpa 1.6 V, and the quiescent current from
``quiescent`` at tt. Replica units count the main replica's mirror units
(12 as first drawn, 24.5 uA each at tt). A dash marks a figure that was not
run, or, for the aux cost of candidate 28, one the sweep did not print
because its aux-off reference stayed below the back-off power. The driver
drain levels are printed only by the sweep of commit 10ffa5f on.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Psat (dBm)
     - de_backoff (%)
     - gain_backoff (dB)
     - Aux cost (points)
     - Load ratio
     - Expansion (dB)
     - Least driver current
     - Aux driver drain, quiet and at the psat drive (V)
     - Quiescent at tt (mA)
     - Psat, ff_hot_rc_low (dBm)
     - gain_backoff, ff_hot_rc_low (dB)
     - Psat, ff_cold, vpa 1.6 V (dBm)
   * - 1 the tree as built, gate wiring 22.9 ohm a half as then lumped
     - 14.21
     - 20.9
     - 10.2
     - 3.87
     - 1.16
     - 5.1
     - 1.6e-05
     - -
     - 23.3
     - -
     - -
     - -
   * - 2 gate wiring 4.0 ohm a half, the estimate for the redrawn gate
     - 14.35
     - 21.3
     - 10.7
     - 3.62
     - 1.17
     - 5.2
     - 1.8e-05
     - -
     - 23.3
     - 11.68
     - 11.0
     - 15.85
   * - 3 2 with the stage at 750 um, the combiner solved for its capacitance
     - 13.95
     - 20.3
     - 10.3
     - 4.32
     - 1.22
     - 5.9
     - 2.2e-05
     - -
     - 22.7
     - -
     - -
     - -
   * - 4 2 at 800 um, main replica 16 units, driver pairs 36 units with loads 1.11 times longer
     - 13.94
     - 20.7
     - 10.9
     - 3.31
     - 1.20
     - 3.7
     - 1.9e-04
     - -
     - 22.9
     - -
     - -
     - -
   * - 5 4 with main 18 units and the aux drop 2.9 um long
     - 13.75
     - 20.7
     - 11.1
     - 2.77
     - 1.20
     - 2.9
     - 1.1e-03
     - -
     - 23.3
     - -
     - -
     - -
   * - 6 2 with the main replica at 14 units
     - 14.28
     - 21.3
     - 11.0
     - 3.20
     - 1.17
     - 4.1
     - 1.4e-04
     - -
     - 23.8
     - 10.73
     - 11.7
     - 15.43
   * - 7 2 with the main replica at 18 units
     - 14.14
     - 21.2
     - 11.6
     - 2.62
     - 1.17
     - 2.5
     - 8.7e-04
     - -
     - 24.9
     - 9.54
     - 12.9
     - 12.88
   * - 8 2 with the main replica at 24 units
     - 13.81
     - 20.6
     - 12.3
     - 2.21
     - 1.14
     - 1.1
     - 4.6e-03
     - -
     - 26.5
     - 8.73
     - 14.2
     - 10.08
   * - 9 2 with the aux drop 3.9 um long (deeper class C)
     - 13.86
     - 21.5
     - 10.1
     - 2.41
     - 1.16
     - 4.5
     - 1.8e-05
     - -
     - 23.1
     - -
     - -
     - -
   * - 10 7 with the splitter capacitors 1.28 times larger
     - 14.28
     - 20.1
     - 10.7
     - 4.25
     - 1.15
     - 3.3
     - 1.0e-04
     - -
     - 24.9
     - -
     - -
     - -
   * - 11 7 with the splitter capacitors 1.55 times larger and the aux drop 3.9 um
     - 13.88
     - 19.4
     - 9.4
     - 4.26
     - 1.13
     - 3.2
     - 6.2e-05
     - -
     - 24.7
     - -
     - -
     - -
   * - 12 2 with main 15 units and the aux drop 2.9 um
     - 14.14
     - 21.4
     - 11.0
     - 2.76
     - 1.17
     - 3.5
     - 1.4e-04
     - -
     - 24.0
     - 10.02
     - 12.1
     - 14.83
   * - 13 2 with main 16 units and the aux drop 3.4 um
     - 13.88
     - 21.3
     - 11.0
     - 2.22
     - 1.16
     - 2.9
     - 8.7e-04
     - -
     - 24.2
     - -
     - -
     - -
   * - 14 2 with main 15 units and the aux drop 3.6 um
     - 13.84
     - 21.4
     - 10.7
     - 2.19
     - 1.16
     - 3.2
     - 1.4e-04
     - -
     - 23.9
     - -
     - -
     - -
   * - 15 12 with the driver bias diode on a replica of the tail switch
     - 14.08
     - 21.4
     - 11.7
     - 2.70
     - 1.15
     - 3.7
     - 1.5e-03
     - 0.87, 0.75
     - 23.8
     - -
     - -
     - -
   * - 16 15 with 5 load units on the aux driver
     - 14.27
     - 22.2
     - 11.6
     - 2.22
     - 1.15
     - 3.4
     - 2.3e-04
     - 1.01, 0.83
     - 24.0
     - 9.82
     - 12.2
     - 13.77
   * - 17 2 with the replica driver bias, gate wiring as drawn (4.37 ohm)
     - 14.24
     - 21.3
     - 11.3
     - 3.49
     - 1.16
     - 5.3
     - 3.2e-05
     - 0.87, 0.71
     - 23.0
     - 11.92
     - 11.1
     - -
   * - 18 17 with 5 load units on the aux driver
     - 14.48
     - 22.3
     - 11.1
     - 2.96
     - 1.16
     - 5.1
     - 2.0e-05
     - 1.01, 0.81
     - 23.2
     - 11.20
     - 11.1
     - 15.56
   * - 19 18 with main 15 units
     - 14.36
     - 22.2
     - 11.6
     - 2.50
     - 1.16
     - 3.6
     - 2.3e-04
     - 1.01, 0.83
     - 24.1
     - 10.07
     - 12.2
     - 14.15
   * - 20 18 with main 14 units
     - 14.40
     - 22.2
     - 11.5
     - 2.63
     - 1.16
     - 4.0
     - 2.3e-04
     - 1.01, 0.83
     - 23.8
     - 10.38
     - 11.8
     - -
   * - 21 18 with the splitter at 127 ohm and 1.03 pF
     - 14.45
     - 22.5
     - 11.5
     - 2.54
     - 1.17
     - 4.9
     - 1.6e-04
     - 1.01, 0.83
     - 23.2
     - 10.72
     - 11.7
     - -
   * - 22 18 with the splitter at 127 ohm and 0.95 pF
     - 14.41
     - 22.9
     - 11.7
     - 2.10
     - 1.17
     - 4.6
     - 1.0e-04
     - 1.01, 0.83
     - 23.2
     - 10.19
     - 12.1
     - 14.61
   * - 23 18 with the splitter at 154 ohm and 0.71 pF
     - 14.36
     - 23.2
     - 11.9
     - 1.73
     - 1.17
     - 4.5
     - 5.9e-05
     - 1.01, 0.84
     - 23.2
     - 9.76
     - 12.4
     - -
   * - 24 18 with the main driver on the splitter's lead outputs and the aux driver on its lag outputs
     - 14.43
     - 22.6
     - 11.3
     - 2.41
     - 1.16
     - 4.8
     - 1.8e-04
     - 1.01, 0.84
     - 23.2
     - 14.49
     - 8.9
     - -
   * - 25 24 with the splitter capacitors 1.25 times larger
     - 14.28
     - 23.2
     - 11.6
     - 1.57
     - 1.16
     - 4.4
     - 9.8e-05
     - 1.01, 0.85
     - 23.2
     - 14.24
     - 9.1
     - -
   * - 26 24 at 127 ohm and 1.40 pF
     - 14.27
     - 23.3
     - 11.9
     - 1.52
     - 1.16
     - 4.4
     - 6.8e-05
     - 1.01, 0.85
     - 23.2
     - 14.25
     - 9.4
     - 16.40
   * - 27 26 with the main replica at 14 units (built)
     - 14.12
     - 23.0
     - 12.3
     - 1.51
     - 1.15
     - 3.4
     - 4.5e-04
     - 1.01, 0.87
     - 23.8
     - 14.03
     - 9.8
     - 16.35
   * - 28 26 with the main replica at 16 units
     - 13.91
     - 22.5
     - 12.5
     - -
     - 1.13
     - 2.5
     - 2.3e-03
     - 1.01, 0.90
     - 24.3
     - 13.83
     - 10.1
     - -
   * - 29 27 with 9.8 pF coupling capacitors
     - 14.23
     - 23.2
     - 12.5
     - 1.51
     - 1.15
     - 3.4
     - 4.1e-04
     - 1.01, 0.87
     - 23.8
     - 14.26
     - 10.2
     - -

The gate wiring gave 0.5 dB of gain and 0.4 points of efficiency (2). A
narrower stage lost psat and efficiency even with its driver current
scaled down with its gate and the savings spent on the main bias (3 to 5),
because the auxiliary's current at psat falls with the width, so the width
stays at 900 um.

A denser main bias takes the expansion down as planned, from 5.2 dB to
1.1 dB at 24 units, and raises the gain (6 to 8). With the auxiliary on the
splitter's lead outputs it also raised the small-signal gain at the fast
corners more than the auxiliary's share at psat, so psat, which is referred
to that gain, fell to 12.9 dBm at ff_cold and 9.5 dBm at the crossed corner
at 18 units. The drivers cut off at the psat drive in every candidate: at
ss_hot both gates clip near 1.1 V differential, and a lower psat drive did
not bring the least current above 0.5% of its quiescent value.

More auxiliary drive from the splitter raised the auxiliary's cost (10,
11), and a deeper auxiliary cut the cost to 2.2 points but lowered psat
with it, so the back-off point moved down and de_backoff stayed near 21.4%
(9, 12 to 14). The drivers' tail switch degenerated the pairs to 3.8 mA a
side at ss_hot. A bias diode on a replica of that switch holds 4.3 mA there
(15, 17), and with the auxiliary driver on 5 load units, like the main,
both drains keep 1.01 V quiet at ss_hot, where 4 units left the
auxiliary's at 0.87 V and gained nothing (16, 18).

With the auxiliary on the lead (CR) outputs, its drive over the main's is
2 pi f r c. That rises at the slow corners, where the auxiliary already
conducts too much at back-off, and falls at low resistors and capacitors,
where it is short at psat. Candidates 21 to 23 trade the two ends against
each other: from candidate 18 to 23 de_backoff at ss_hot rose by 0.9 points
and psat at the crossed corner fell by 1.4 dB, and the sweep of candidate 22 at the other
crossed corners read 10.5 dBm at ss_hot_rc_low. Swapping the outputs, the
main on the lead and the auxiliary on the lag (RC) outputs, turns the
dependence round, so the auxiliary gets less at the slow corners and more
at the fast ones, and the main more at the slow ones (24 to 26). It raised
de_backoff at ss_hot and psat at the crossed corner together, and with the
section at 127 ohm and 1.40 pF (26) the auxiliary's cost at ss_hot fell to
1.5 points.

The gain at the fast, hot crossings is then the tightest figure, because
psat rises there and takes the back-off point up the gain curve. The main
replica at 14 units (27) lifts it to 9.8 dB at ff_hot_rc_low for 0.6 mA at
tt and 0.15 dB of psat at ss_hot. 16 units (28) reach 10.1 dB but take
de_backoff at ss_hot down to 22.5%, and larger coupling capacitors (29)
reach 10.2 dB but miss the sweep's settling row (0.059 dB against
0.05 dB). Candidate 27 is built. The design as drawn before this step
already read 9.0 dB at ff_hot_rc_high (``doc/crossed_corners.rst``).

The targets of this step that candidate 27 leaves open are the expansion
(at most 3 dB, 3.4 dB at ss_hot), the auxiliary's cost (at most 1.5
points, 1.51), the load ratio (at least 1.5, 1.15), the drivers' least
current (at least 0.1, 4.5e-4) and gain_backoff at the fast, hot crossings
(9.8 dB). ``doc/failures.rst`` records the attempts.
