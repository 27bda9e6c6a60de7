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
       bias sources under 2 kohm and feeds of 1.4 kohm; strong pull-downs at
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

Review of the slow-corner margin as built
-----------------------------------------

The circuits of commit e4f4f9c were reviewed from a clean clone's CI run,
its sweep tables and waveforms read level by level at every corner, and an
independent settled sweep of the schematic. One further reviewer then tried
to break the remaining plan of the step by hand calculation against the
same run. The S rows are from the run, the T rows from the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The main's load was Re(V/I) with I the current into the combiner,
       which also carries the current of the stage's own 0.47 to 0.54 pF.
       It read 1.05 to 1.25 where V\ :sup:`2`/(2P) gives 1.38 to 1.46.
     - serious
     - Each stage's load as V\ :sup:`2`/(2P) of its fundamental power,
       nothing printed where P is not positive; the limit of 1.5 stays.
     - ``sweep`` prints rload_main_backoff_ohm, rload_main_sat_ohm and
       load_ratio at every corner (row load_ratio, open); tests in
       ``tests/meas_post.test``: a capacitor beside a known resistor
       leaves the load unmoved, twice the current halves it, P of zero or
       less prints nothing.
   * - S2
     - The Doherty's shape moved with the corner: the aux's gate drive over
       the main's ran from 0.84 (ss_hot) to 1.44 (ff_cold), the expansion
       from 3.3 to 6.5 dB and AM-PM from 2.9 to 15.5 degrees.
     - serious
     - One trade table over the four corners and the crossing
       ff_hot_rc_low varying the combiner's nodes, the splitter's sign, the
       aux's depth and its law, the driver split and loads and the main
       density (``doc/drive_budget.rst``). The main node and a depth held
       over temperature were built.
     - aux_share_sat, load_ratio, gain_expansion and ampm at every corner
       (the first three open on ``signoff/pending``); the crossed sweeps
       of ``doc/crossed_corners.rst``.
   * - S3
     - Drain efficiency rises to psat at every corner, because the combiner
       passes 45% at back-off and 60% at the peak, so no plot showed the
       load modulation.
     - moderate
     - The sweep table carries device and passive efficiency a level, and
       the datasheet plots them beside the main's load.
     - The datasheet's efficiency figure at tt and ss_hot.
   * - S4
     - CI took 195 CPU-min, and the ss_hot samples and the later steps
       would take a 2-core machine past 120 minutes.
     - serious
     - A CPU budget for each bench summing to at most 120 CPU-min; mismatch
       samples read only their levels with no reference, nominal sweeps
       check settling only where it is largest, the model bench runs its
       drive chain at 20 ps.
     - ``doc/runtime.rst`` from a clean clone's ``.ci/run`` under
       ``time``.
   * - S5
     - Thin margins: model_agreement 0.486 dB against 0.5 at ff_cold,
       stress_core 1.920 V against 1.98 V, mu 1.026 against 1.
     - moderate
     - The model held to 0.3 dB by the project's row model_margin; the
       others watched.
     - model_margin and model_agreement at every corner; stress_core and
       stability.
   * - S6
     - The README's diagram, results and the datasheet described an earlier
       circuit, a driver comment quoted four load units, and the stretch
       rows drive_ratio and drive_phase belonged to a dropped budget.
     - minor
     - Renewed from the final CI run; the two rows and the drive_ac bench
       entry removed (the deck stays for hand runs).
     - The README and datasheet name their run.
   * - T1
     - The network caps the ratio. As \|Z\|\ :sup:`2`/Re(Z) the combiner
       read 1.43 to 1.54, and 1.42 at its design point, whose peak load
       carried -62.5j ohm.
     - serious
     - ``combiner_ac`` prints \|Z\|\ :sup:`2`/Re(Z) and each load's angle;
       the generator sets the main node for equal and opposite angles at
       back-off and at the peak, 1.52 at its design point.
     - combiner_load_ratio at every corner (open at ff_cold, the low MIM
       corner); ``tests/combiner.test`` checks the angles on the ladder.
   * - T2
     - A share taken from port currents reads the capacitance current too:
       the aux-off reference read 0.25 to 0.33.
     - serious
     - aux_share_sat on the in-phase current 2P/\|V\|, 1.0 to 1.3.
     - aux_share_sat at every corner (open at ss_hot); tests: the aux-off
       reference below 0.05, a capacitor beside either port leaves the
       share unchanged.
   * - T3
     - Most of the expansion is the main's own: the aux-off reference rose
       4.30 dB at ss_cold, where the main idles at 2.50 mA.
     - serious
     - The reference reaches down to the flat-gain levels and prints its
       own expansion; the main density and the aux's depth law were varied.
     - gain_expansion and gain_expansion_ref_db at every corner (open).
   * - T4
     - 120 CPU-min is out of reach with the mismatch cuts alone: the model
       benches took 46.2 and the nominal sweeps 47.2 CPU-min.
     - serious
     - Cuts in the model bench's drive chain and the nominal sweeps' check
       windows and reference levels, each shown to move no figure past its
       settling check.
     - ``doc/runtime.rst``.
   * - T5
     - aux_cost at ff_cold passed by construction, compared where the
       aux-off reference is overdriven.
     - serious
     - Compared at the reference's own 1 dB compression point wherever the
       back-off power lies beyond it, with reference levels in 1 dB steps
       near its knee.
     - aux_cost and aux_cost_basis at every corner (open).
   * - T6
     - The aux driver's swing is the ceiling, so a drive ratio from the
       drivers' loads only lowers the main's gain.
     - moderate
     - The main driver on six load units and a shifted driver current were
       tried; each cost 0.6 to 0.8 dB of gain at ss_hot.
     - Candidates 5 and 7 of ``doc/drive_budget.rst``.
   * - T7
     - Figures first quoted for this review were off.
     - minor
     - Corrected in the review itself.
     - None needed.
   * - T8
     - The aux's V\ :sup:`2`/(2P) is negative at low drive.
     - minor
     - Nothing printed where P is not positive.
     - A test case with P of zero or less.

Review of the chosen point
--------------------------

The point chosen from the corner table of ``doc/drive_budget.rst`` (the
main node for equal and opposite load angles, the aux's depth held over
temperature) was given to one further reviewer with the specification, the
plan, the landed circuits and the table. The reviewer worked by reading and
hand calculation on the generator's network model, and ran single benches
at one corner each on the landed commit (``sweep`` at ss_hot and ff_cold,
``crossed/crossed.toml`` at ff_hot_rc_high, ``bias_check``,
``combiner_ac``, ``wake``, ``stress`` and ``quiescent``), about 28 CPU-min
in all. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The aux's cost misses 1.5 points: 2.32 at ss_hot (at back-off) and
       2.71 at ff_cold (at the reference's 1 dB point), and the table that
       chose the point did not carry it. The depth held over temperature
       makes the aux 15 mV shallower at ss_hot, worth 0.25 points there.
     - serious
     - The table now carries the aux cost at ss_hot. A deeper aux lowers
       the cost but also the share at ss_hot, so the aux would need more
       drive, which the drivers' ceiling does not give. Left open.
     - aux_cost at every corner (open on ``signoff/pending``).
   * - U2
     - Holding the depth over temperature makes the cold corners' aux
       deeper: the share at ss_cold falls below 1.0 (1.05 to 0.99) and
       AM-PM at ff_cold rises past 10 degrees (9.0 to 10.3), for 0.5 dB
       less expansion at ss_cold and the gain row at ff_hot_rc_low
       (9.78 to 10.14 dB).
     - serious
     - Kept, because the gain at the crossing is the specification's row
       and the share and AM-PM rows are the project's and a stretch row.
       The trade is stated in ``doc/drive_budget.rst``.
     - aux_share_sat and ampm at every corner; the crossed sweeps.
   * - U3
     - On this network the load ratio reaches 1.5 only with an aux share of
       about 1.05 at nominal MIM and 1.12 at low MIM, so the bottom of the
       share window fails the ratio row.
     - serious
     - None in this step. The ratio row's limit stays; the conflict is
       recorded with both rows open.
     - load_ratio and aux_share_sat at every corner.
   * - U4
     - Both parts of the held depth are resistor ratios, so the depth does
       not follow the resistor and capacitor corner, which is what spreads
       the share (0.86 at ff_hot_rc_high to 1.18 at ff_cold, wider than
       the window).
     - serious
     - A lever that tracks R times C (a second RC-CR section, or a drive
       ratio that moves against the splitter's) is needed. The second
       section costs about 3 dB of gain that ss_hot cannot spare. Open.
     - aux_share_sat at every corner and crossing.
   * - U5
     - The expansion misses 3 dB at every corner, mostly the main's own
       (the reference rises 3.09 dB at ss_hot and 4.92 dB at ff_cold), and
       no candidate changed the main's bias law with temperature.
     - serious
     - None in this step; the main density was varied (candidate 8), and
       the attempts are in ``doc/failures.rst``.
     - gain_expansion and gain_expansion_ref_db at every corner (open).
   * - U6
     - AM-PM at ff_cold is 11.2 degrees on the landed circuit, over the
       stretch row's 10.
     - moderate
     - Recorded; the row is a stretch row and gates nothing.
     - ampm at every corner.
   * - U7
     - The table's chosen candidate was run with the main node 0.1 pF low,
       the landed circuit has it 0.12 pF low.
     - moderate
     - The documents quote the landed circuit's figures from the final CI
       run, and the table names its candidates as run.
     - The final CI run.
   * - U8
     - ``signoff/pending`` was stale: aux_share_sat missing, combiner_load_ratio
       met at every corner (1.54 to 1.64), old reasons.
     - moderate
     - Renewed from a whole run of the landed commit.
     - The final CI run.
   * - U9
     - The main node leaves the passive efficiency unchanged at back-off
       only (62.4% to 61.5% at the peak), and its equal and opposite angles
       hold at the design point only (+29 and +7 degrees at ff_cold).
     - minor
     - Restated in ``doc/drive_budget.rst`` and the generator's comment.
     - combiner_ac at every corner.

Findings after landing
----------------------

Faults found in use of the landed macro, each shown by a run at the case
given.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - With en low and a drive near saturation left on, the unbiased
       driver input devices swing about vss under drains at vdd, past the
       1.98 V rating of nfet_01v8.
     - minor
     - The datasheet and README tell the user to remove the drive first.
     - None; a condition of use.
   * - V2
     - The stress bench read 12 of the macro's 41 nfets; at ff_cold six
       thin gates on enable pins reached 1.984 to 1.987 V against 1.98 V
       (``stress``, commit 2c05508).
     - serious
     - Every device read; enable gates behind a divider 2% below vdd.
     - ``stress`` at every corner (row stress_core).
   * - V3
     - AM-PM took the sampled levels inside the window, not its ends: 6.71
       degrees at tt in the ``.ci/run`` of commit 982e5dd, where the same
       levels read 11.54 by the present rule (``sweep`` on commit acb5f03).
     - moderate
     - Ends interpolated, levels 1 dB apart over the window, wider output
       steps refused.
     - ``ampm`` at every corner; tests ampm-1 to ampm-6.
   * - V4
     - No run put vpa 2.5 V on fast devices at vdd 1.62 V and 105 C with low
       passives, where the aux conducts at back-off and de_backoff read
       19.42% against 20% (``sweep``, commit 2c05508).
     - serious
     - The crossing is a corner of the macro's configuration; the aux gets
       0.87 of the main's drive at 88 degrees of lag, and 10 pF coupling.
     - Every row at ff_hot_vpa_high.
   * - V5
     - The 152-ohm splitter first kept for V4 raised AM-PM, a listed miss,
       by over a tenth: 26.1 to 29.4 degrees at ff_cold (sweeps in
       ``doc/failures.rst``).
     - serious
     - Lag of 88 degrees; aux depth falling with temperature.
     - ampm at every corner.
