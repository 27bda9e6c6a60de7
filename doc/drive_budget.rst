Drive budget
============

The drive budget sets stage width, gate capacitance, auxiliary bias depth,
driver currents and Ropt together, so that the auxiliary stage reaches the
main stage's current at saturation without the drivers breaking the quiescent
limit. The table holds the plan's budget and what the first cut reached at tt
(vpa 1.8 V, vdd 1.8 V, 27 C) and ss_hot (vpa 1.6 V, vdd 1.62 V, 105 C), on
the schematic.

Sources: ``sweep``, ``quiescent`` and ``drive_ac`` are from the whole sign-off
run recorded in ``doc/runtime.rst``; ``stage_cout`` and ``bias_check`` are
single runs with ``signoff sim signoff/angdor.toml BENCH --corner CORNER`` on
the same tree. Figures at psat are interpolated at the 3 dB compression
point, figures at back-off 6 dB below it.

Chosen sizes
------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Stage width, common source and cascode, a side
     - 900 um (nfet_01v8, l 0.15) under 1800 um (nfet_g5v0d10v5, l 0.5)
     - ``circuit/stage.spice``
   * - Stage gate capacitance, differential, at the quiescent point
     - 0.63 pF (tt), 0.64 pF (ss_hot)
     - ``stage_cout``
   * - Stage output capacitance, differential
     - 0.50 pF (tt), 0.52 pF (ss_hot)
     - ``stage_cout``
   * - Ropt, differential, a stage
     - 150 ohm, kept for the loss-corrected combiner so that the peak load
       stays near 120 ohm (finding M3 in ``doc/design_review.rst``)
     - ``design/combiner.tcl``
   * - Main gate bias vgm, auxiliary vga
     - 0.647 and 0.555 V (tt), 0.629 and 0.520 V (ss_hot)
     - ``bias_check``
   * - Driver current, a side
     - about 4.5 mA, four sides
     - ``circuit/bias.spice``, ``circuit/driver.spice``
   * - Driver loads
     - main 5 units (120 ohm), auxiliary 4 units (150 ohm)
     - ``circuit/angdor.spice``

Budget against the first cut
----------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - tt
     - ss_hot
   * - Psat at vpa 1.6 V
     - at least 13 dBm at every corner
     - 15.5 dBm
     - 13.4 dBm
   * - Drain efficiency at 6 dB back-off
     - at least 20%, margin 0 to 2 points
     - 21.4%
     - 15.8%
   * - Device efficiency at back-off
     - at least 44%
     - 43.4%
     - 36.7%
   * - Passive efficiency at back-off
     - about 40%
     - 49.3%
     - 43.0%
   * - Drain efficiency at back-off with the aux held off
     - (reference)
     - 24.7%
     - 18.4%
   * - Aux to main fundamental current at psat
     - 1.0 to 1.1, aux lagging 86 to 90 degrees
     - 0.96, 88 degrees
     - 0.84, 88 degrees
   * - Aux over main drive at the gates, small signal
     - 2.3 to 2.6 at tt, within 1 dB over the corners
     - 1.07
     - 1.10
   * - Aux over main drive at the gates, at psat
     - (not budgeted)
     - 0.98
     - 0.98
   * - Least driver drain current at the psat drive
     - above zero (drivers linear)
     - 8 nA
     - 46 nA
   * - Knee a side at psat (vpa less half the differential drain amplitude)
     - at most 0.4 V
     - 0.16 V
     - 0.23 V
   * - Power gain at back-off
     - at least 13 dB at tt
     - 10.4 dB
     - 7.4 dB
   * - Quiescent current, vpa 1.8 V
     - main 3, drivers 20, bias 1: 24 mA
     - 23.1 mA (vpa 3.8, vdd 19.4 of which bias 1.3)
     - (tt only)

The drive ratio of the plan was not reached. The auxiliary driver's output
can rise only by its own dc drop when its devices cut off, and at 900 MHz its
rising edge is set by the load resistor and the stage gate capacitance, so a
larger load resistor gives more small-signal gain but less swing at psat. The
auxiliary stage is therefore biased only 92 mV (tt) to 109 mV (ss_hot) below
the main stage, and both drivers swing their gates about equally at psat.
This keeps psat above 13 dBm at ss_hot, but the auxiliary stage conducts at
back-off and costs 3.3 points of drain efficiency there at tt against the
same amplifier with the aux held off (``de_gain_backoff_pts`` in ``sweep``).
The attempts are in ``doc/failures.rst``.
