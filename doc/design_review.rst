Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand
calculation on the lumped network and the kit's device parameters. A second
reading of the plan added the cases R11 to R14. Every finding is listed below
with the test or run that covers it in this project. A finding marked open
has its row or part on ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - An aux-to-main current target of 1.5 to 2 starves the main stage on
       the Q = 12 network; equal 2.4 V swings need a ratio of 1.0 to 1.1
       with the aux lagging about 86 degrees.
     - moderate
     - Target 1.0 to 1.1 at saturation, aux lagging 86 to 90 degrees.
     - ``sweep`` prints ``idm_sat_ma``, ``ida_sat_ma``,
       ``aux_main_ratio_sat``, ``aux_lag_sat_deg`` and both drain swings at
       every corner.
   * - R2
     - An uneven feed of 1.4 from the splitter leaves the class-C aux at a
       fundamental ratio of 0.37 to 0.55, so Psat falls to 12 dBm.
     - serious
     - The uneven feed comes from the drivers, whose gains are set by
       ratioed loads of one resistor unit, and from an auxiliary bias only
       92 mV below the main one.
     - ``sweep`` at every corner prints both gate amplitudes,
       ``gate_ratio_sat`` and the current ratio at psat; ``drive_ac`` prints
       the small-signal ``gate_ratio`` (stretch row ``drive_ratio``). Open:
       the gate ratio is 1.03 to 1.10, not 2.3 to 2.6, and the current ratio
       at psat 0.84 at ss_hot (``doc/drive_budget.rst``).
   * - R3
     - Class-A drivers cannot give the aux swing inside the 25 mA quiescent
       limit, because a resistor-loaded stage on 1.62 V swings at most
       0.71 V.
     - serious
     - Stage width, aux bias depth, driver currents and Ropt are set
       together, with a shallower aux bias where needed.
     - ``quiescent`` at tt; ``sweep`` prints ``vga_amp_sat_v`` and
       ``idrv_min_sat_ma``, the least driver drain current at the psat drive.
       Open: the aux driver reaches cut-off before psat.
   * - R4
     - With Psat near 12 dBm the 6 dB back-off point lies below the main
       stage's own clipping point, and drain efficiency there is under 20%
       even with ideal devices.
     - serious
     - Psat budgeted at 13 dBm or more at every corner and device efficiency
       at 44% or more with the aux conducting.
     - ``sweep`` prints ``psat_dbm`` and ``de_backoff_pct`` from one run at
       every corner, with ``device_eff_backoff_pct`` and
       ``passive_eff_backoff_pct``. Open: de_backoff is unmet.
   * - R5
     - A single RC-CR section has an amplitude ratio of omega RC, which
       moves by 0.73 to 1.34 over the corners.
     - serious
     - Two cascaded polyphase sections with staggered poles; the uneven feed
       comes from the drivers.
     - ``drive_ac`` (splitter and drivers loaded by the stages) prints
       ``gate_ratio``, ``gate_phase_deg``, ``split_ratio`` and
       ``split_phase_deg`` at all four corners.
   * - R6
     - A driver enable that moves the driver output level kicks both gates
       through the coupling capacitors, and at en low turns the stages on
       while vcas decays.
     - serious
     - drv_en steers the pair current into a dummy on the same loads; gate
       bias sources under 2 kohm and feeds of 2 kohm; strong pull-downs at
       en low, vcas first.
     - ``wake`` at every corner prints ``error_gmp_pct`` to
       ``error_gan_pct``, ``bias_error_pct`` and ``ipa_peak_en_low_ma``.
   * - R7
     - The driver gates had no dc bias.
     - moderate
     - The splitter is ac coupled and its input shunts return to vbd.
     - ``quiescent`` prints ``driver_gate_dc_v`` and
       ``driver_gate_offset_mv`` against vbd.
   * - R8
     - With Q = 12 coils the drain efficiency rises with output power, so
       the back-off peak is only a shoulder.
     - moderate
     - The sweep adds an aux-off reference and reports the efficiency gained
       at back-off and the main stage's load at back-off and at Psat.
     - ``sweep`` prints ``de_backoff_ref_pct``, ``de_gain_backoff_pts``,
       ``rload_main_backoff_ohm`` and ``rload_main_sat_ohm``, and tabulates
       both curves.
   * - R9
     - A sequencer run through d_cosim draws no supply current.
     - minor
     - The logic counts in power-down as kit standard cells at transistor
       level.
     - ``powerdown`` at 105 C with the synthesised sequencer in transistors
       on its own supply, printing ``ipd_logic_ua``.
   * - R10
     - At quiescent the aux has almost no gain, so mu sees only the main
       path, and a differential port is blind to common-mode loops.
     - moderate
     - The stability bench also biases the aux at the main bias and drives
       the input in common mode.
     - ``stability`` on the macro at every corner prints ``mu_case0``
       (differential), ``mu_case1`` (common mode), ``mu_case2`` and
       ``mu_case3`` (the same with xdut.vga tied to xdut.vgm through 1 ohm)
       and ``mu_min``, and kicks the loops the ports cannot see with the
       aux on the main bias (``kick_*_quiet``, row ``stability_kick``).
       At tt mu_min is 1.027 in all four cases and the worst quiet kick
       0.014 (``signoff sim signoff/angdor.toml stability --corner tt``,
       commit f64d6db).
   * - R11
     - The sequencer's running clock alone can exceed the power-down limit,
       and stopping clk instead would leave bias_en set.
     - serious
     - The sequencer gates its own clock once en is low, and en low clears
       every flop asynchronously, so the outputs fall with clk stopped.
     - ``powerdown`` with the synthesised cells, clk toggling, after a real
       en pulse; the project's row ``powerdown_logic`` holds the logic's
       share to its 1 uA budget.
   * - R12
     - Capacitance-only extraction hides the wiring resistance of the core,
       worth about 1.3 points of back-off drain efficiency by hand estimate.
     - serious
     - Extract resistance and capacitance on the core's drain, source,
       cascode and ground nets, and simulate the power, efficiency and gain
       rows on that netlist.
     - The stage's own configuration (``signoff/stage.toml``) runs its knee
       row on the RC extraction, and the macro's benches simulate a lumped
       netlist of that extraction with one resistor a net and half
       (``doc/layout.rst``): 0.12 ohm drain, 0.34 ohm source and 0.25 ohm
       ground wiring a half.
   * - R13
     - The RF rows can pass on the schematic stage while the drawn core
       fails them.
     - serious
     - A configuration of kind analog for the drawn stage, with DRC and
       LVS; every transistor bench instantiates the cell ``stage`` by name,
       so the extracted netlist replaces the schematic in all of them once
       the layout key is set.
     - ``signoff/stage.toml`` (kind analog) passes DRC in the kit's KLayout
       deck and Magic's full rules and matches in LVS, and the cell
       ``stage`` of ``signoff/angdor.toml`` names the lumped extracted
       netlist, so every row of the macro runs on the drawn stage.
   * - R14
     - A start-up ratio taken against the end of the same run reads 1 when
       the reference never starts.
     - serious
     - The settled current comes from a separate run at the same corner,
       forced into conduction, and the bench prints no ratio when that
       current is outside 12.25 to 49 uA.
     - ``startup`` at every corner; the project's row ``startup_reference``
       bounds ``iref_ua``; the planted fault ``startup_gate_on_en`` must
       fail the startup row.

Findings after the first cut
----------------------------

The first transistor-level cut was simulated and its waveforms read, and the
plan was revised from the figures (M rows). One further reading of the
revised plan by hand calculation added the V rows. Figures named "candidate"
are single sweep runs at ss_hot listed in ``doc/drive_budget.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - Not a Doherty at back-off: the aux carries about half the main's
       current in class B, the main sees 164+j48 ohm, and holding the aux
       off is 2.6 to 3.9 points more efficient at every corner.
     - serious
     - Trade table at ss_hot choosing splitter, aux depth, coupling and
       combiner together (``doc/drive_budget.rst``).
     - ``sweep`` prints ``aux_cost_pts``, ``load_ratio``, ``psat_dbm`` and
       ``aux_main_ratio_sat`` at every corner (rows ``aux_cost`` and
       ``load_ratio``). Open: at ss_hot the aux costs 3.5 points and the
       load ratio is 1.24 (candidate 9); at tt and ss_cold the aux gains.
   * - M2
     - Both drivers cut off at the psat drive.
     - serious
     - Drivers linear to the psat drive within the quiescent limit.
     - ``sweep`` prints ``idrv_min_ratio`` (row ``driver_linear``). Open:
       the psat drive lies about 8 dB into compression because the class-AB
       main expands first, and no candidate kept the drivers on
       (``doc/failures.rst``).
   * - M3
     - The closed form is lossless. With Q = 12 coils its values present
       215-j44 ohm to the main stage at back-off, and ``combiner_ac`` at tt
       reads 39.3% with the main alone and 59.4% at the peak on that
       netlist.
     - serious
     - ``design/combiner.tcl`` solves the network again with each coil's
       series resistance. Holding the main load real at the peak too puts
       the aux node at 6.2 pF, where back-off efficiency is no better
       (39.1% at tt, commit 5777df8), so the generator writes the aux node
       where back-off efficiency peaks (4.74 pF), with the main node keeping
       the back-off load real, and prints both solutions. The peak load is
       then 160-j64 ohm at tt.
     - ``combiner_ac`` at every corner prints ``eff_backoff_pct``,
       ``eff_peak_pct``, the main load at back-off and at the peak and
       ``load_ratio`` (rows ``combiner_eff_backoff``, ``combiner_eff_peak``,
       ``combiner_load_ratio``): 44.3%, 43.6% and 43.6% at back-off at tt,
       ss_hot and ff_cold (commit d03b364). ``make test-combiner`` compares
       the netlist, and ``tests/combiner.test`` checks the closed form and
       the real load.
   * - M4
     - 50 ns runs are not settled, and vcas sags 80 mV under drive.
     - serious
     - 150 ns of drive before each window, checked against the window
       100 ns earlier; vcas from a 1.1 kohm source with 10 pF, vgm from a
       replica at twice the current, both decoupled.
     - ``sweep`` prints ``settle_db`` and ``bias_sag_mv`` (rows
       ``sweep_settled`` and ``bias_sag``), ``stress`` prints
       ``stress_settle_db`` (row ``stress_settled``).
   * - M5
     - mu_min is 1.027 at every corner, set by the combiner's S22 at
       10 GHz, and a common-mode conductance of -20 mS at the main drains
       oscillates while mu stays 1.027.
     - serious
     - Kick probes on the loops the ports cannot see, each printing the
       envelope 20 ns after the kick over its first peak (``doc/stability.rst``).
     - ``stability`` prints a figure for every probe and condition and
       ``kick_worst`` (row ``stability_kick``, at most 0.1). A copy of the
       macro with -20 mS of common-mode conductance at the main drains gave
       mu_min 1.0274 and kick_worst 1.92 (``doc/failures.rst``, run
       once at tt, not a planted fault).
   * - M6
     - Mismatch samples shared draws: devices copied with m and an aux
       bias derived from the main's.
     - moderate
     - mult= beside every m=, and the aux bias has its own replica.
     - ``de_backoff_mismatch`` and ``gain_backoff_mismatch``, ten samples
       at tt.
   * - M7
     - Saturation was referred to the -12 dBm level, where the gain still
       rose.
     - moderate
     - The sweep starts at -32 dBm.
     - ``sweep`` prints ``gain_step_db`` between its two lowest levels (row
       ``gain_flat``, at most 0.25 dB).
   * - M8
     - The RF rows ran on a copy of the macro's wiring.
     - moderate
     - Every bench includes circuit/angdor.spice and probes by
       hierarchical names; ``bench/harness.spice`` is gone, and the aux-off
       reference grounds the aux gates of the macro from the bench.
     - Every deck in ``bench/`` that carries a row.
   * - V1
     - An aux just off at back-off and driven like the main carries too
       little at psat, so psat at ss_hot falls near 10 dBm.
     - serious
     - Depth, drive ratio and psat chosen together in the trade table.
     - ``sweep`` at ss_hot: candidate 7 (deeper aux) lost 0.5 dBm of psat.
   * - V2
     - The clocked sequencer's power-down current is not counted if its
       flops run in d_cosim.
     - serious
     - The sequencer gates its own clock while en is low, and power-down
       runs its synthesised cells in transistors.
     - ``powerdown`` and the row ``powerdown_logic``.
   * - V3
     - Wiring resistance adds to the knee: 3 ohm a side takes psat at
       ss_hot to about 12.6 dBm.
     - serious
     - The drawn stage keeps its straps wide and is extracted with
       resistance.
     - ``stage_knee`` on the RC-extracted stage (``signoff/stage.toml``,
       0.27 V at ss_hot), and every transistor bench of the macro on the
       lumped netlist of that extraction.
   * - V4
     - Adjacent 5-cycle windows accept 0.44 dB of unsettled error.
     - major
     - Windows 100 ns apart, after 150 ns (five of the 25 ns vcas time
       constant).
     - ``sweep`` and ``stress`` settling figures.
   * - V5
     - At no RF the aux is nearly off, so stability probes there pass
       every loop through the aux by default.
     - major
     - Probes also at a static point with the aux gate at the main's bias,
       and as kicks inside the drive at back-off and at psat.
     - ``stability`` kicks every probe at rest with xdut.vga tied to
       xdut.vgm, and inside the drive at 8 dBm (back-off) and 14 dBm
       (psat) available, where the drive is cancelled by an unkicked twin
       of the macro. The worst driven kick is 0.00077 at tt, 0.00071 at
       ss_hot and 0.0013 at ff_cold, and the worst quiet one 0.014 at all
       three (``doc/stability.rst``, commit f64d6db). ss_cold was not run.

Review of the chosen drive plan
-------------------------------

Once the drive chain of ``doc/drive_budget.rst`` had been chosen and built,
one further reviewer who had no part in it tried to break it by reading and
hand calculation on the committed circuits and the recorded runs. No
simulation was run for it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The splitter's input is not matched to the 50 ohm source: one leg
       presents about 51-j76 ohm to its 25 ohm half, which reflects
       3.2 to 4.7 dB of the available power over the passive corners. The
       architecture's 11 dB of gain at back-off is missed at ss_hot
       (10.34 dB), and the row keeps 0.34 dB of margin.
     - moderate
     - None in this step. An RC network cannot cancel the reactance, and a
       lower splitter impedance loads the driver gates more.
     - ``gain_backoff`` at every corner (10.34 dB at ss_hot in the CI run
       of commit 2ae5f8d); the mismatch rows run only at tt.
   * - N2
     - The driver comment claimed that a gate cannot swing up by more than
       its driver's dc drop. The pair has no current-source tail, so its
       mean current rises under drive, and the main gate swings up 0.62 V
       at tt and vpa 2.5 V against the 0.46 V that claim allows.
     - minor
     - The comment in ``circuit/driver.spice`` now states the measured
       swing.
     - ``stress`` and ``sweep`` gate amplitudes (``vgm_amp_sat_v``,
       ``vga_amp_sat_v``).
   * - N3
     - The tail switch is about 8 ohm at tt, not the 4 ohm its comment
       gave, and it degenerates the pair to 4.5 mA a side where the mirror
       ratio alone gives about 9 mA. No replica tracks that switch.
     - minor
     - The bias diode now sits on a replica of the tail switch, so the
       pairs follow the reference: 4.5 mA a side at tt and 4.3 mA at
       ss_hot, where the unreplicated switch left 3.8 mA.
     - ``quiescent`` at tt; ``sweep`` prints the drivers' currents.
   * - N4
     - The aux current lags the main by 100 degrees at tt and ss_hot and by
       80 to 82 degrees at the low passive corners, outside the budget of
       86 to 90. At ss_hot a 100 degree lag costs about 1 point of peak
       passive efficiency in the written combiner.
     - minor
     - None; the splitter keeps 90 degrees between its outputs, and the
       difference comes from the drivers and the class-C stage.
     - ``sweep`` prints ``aux_lag_sat_deg`` at every corner (no row).
   * - N5
     - A sweep run takes about 4 minutes of CPU, twice the architecture's
       2 minutes, because each of its 28 levels is 250 ns.
     - minor
     - None; CI holds its 30 minutes (18 min 42 s, ``doc/runtime.rst``).
     - The CI run time in ``doc/runtime.rst``.

Review of the steps beyond the specification
--------------------------------------------

When every part of the specification had been built, the plan gained three
further steps: margin at the slow corner, the splitter, drivers and bias
drawn, and polar operation. One further reviewer who had no part in them
tried to break them by reading and hand calculation on the landed circuits.
No simulation was run for it. P1 and P6 bear on the margin step, which is
built. The others bear on the later steps, which are not built yet, and
their fixes are part of those steps' plans.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A narrower stage with a proportionally larger driver load does not
       swing more. A resistor-loaded driver on 1.62 V swings linearly by at
       most about 0.6 V, at IR near 0.65 V. At 450 um the knee reaches
       about 0.52 V against 0.4 V.
     - serious
     - Widths of 650 to 900 um only, with the driver's drain level beside
       every candidate. 750 and 800 um were worse than 900 um on the
       back-off efficiency and psat at ss_hot, so 900 um stays.
     - The trade table of ``doc/drive_budget.rst``, with
       ``vdrv_dc_aux_quiet_v`` and ``vdrv_dc_aux_v`` from ``sweep``; the
       knee of a 70-finger copy, 0.405 V at ss_hot (``doc/layout.rst``).
   * - P2
     - Switching cascode gates of the polar cells dips vcas by about
       0.23 V, still 59 mV off after 30 ns.
     - serious
     - Later step: a vcas buffer of at most 300 ohm with its own
       stability kick.
     - Not built.
   * - P3
     - The code moves capacitance at the drain and at the gate, 10 to 16
       degrees at main code 1 and 3 to 6 degrees at the driver pole.
     - serious
     - Later step: cells drawn with the strap overlap under 40 fF a half.
     - Not built.
   * - P4
     - A code register on the free-running clock draws about 0.9 uA a flop
       in power-down.
     - serious
     - Later step: the code logic on the sequencer's gated clock.
     - Not built.
   * - P5
     - Drivers and bias extracted finger by finger would take the macro to
       about 650 MOS devices and CI past 30 minutes.
     - serious
     - Later step: each drawn block lumped by the stage's method.
     - Not built.
   * - P6
     - Doubling the main's current density takes the quiescent current at
       tt to about 26.7 mA.
     - moderate
     - The main density was varied from 1 to 2 times (12 to 24 replica
       units). 24 units took the quiescent current to 26.5 mA, and every
       step cost psat at the fast corners. 14 units are built, 23.8 mA at
       tt, for gain at the fast, hot crossings.
     - ``quiescent`` at tt; the project's row gain_expansion, open on
       ``signoff/pending``.
   * - P7
     - The coupling capacitor's bottom plate adds about 53 fF to the
       stage-gate output.
     - minor
     - Later step: wiring budgets of 60, 100 and 40 fF.
     - Not built.
   * - P8
     - A pmos pass from vcas strands the on cells' cascode gates at the
       pmos threshold when vcas is pulled down.
     - minor
     - Later step: a transmission gate a cell.
     - Not built.
   * - P9
     - The budget quoted a cascode drain peak of at most 5.2 V where
       5.29 V is measured.
     - minor
     - The budget now gives the measured peak against 5.5 V.
     - ``stress`` at every corner (row stress_cascode).
