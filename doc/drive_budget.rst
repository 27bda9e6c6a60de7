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
     - 900 um (nfet_01v8, l 0.15) under 1800 um (nfet_g5v0d10v5, l 0.5)
   * - Splitter
     - one RC-CR section (100 ohm, 1.40 pF), the auxiliary on the crossed
       CR outputs
   * - Driver current, a side
     - about 4.5 mA, four sides
   * - Driver loads
     - main 5 units (120 ohm), auxiliary 4 units (150 ohm)
   * - Coupling to the stage gates
     - 7 pF, with 2 kohm gate feeds
   * - Main gate bias
     - replica of 18 of the stage's 180 fingers at 12 units, stage current
       10 times the replica's
   * - Auxiliary bias depth
     - 122 mV at tt, 144 mV at ss_hot, below the main (``quiescent``)
   * - vcas
     - thick diode and 1 kohm at 24 units, 1.49 to 1.62 V
   * - Ropt, differential, a stage
     - 150 ohm (``design/combiner.tcl``)

Trade table at ss_hot
---------------------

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
