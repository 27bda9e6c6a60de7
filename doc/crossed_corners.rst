Crossed corners
===============

The four locked corners (tt, ss_hot, ss_cold and ff_cold) tie the resistor
and capacitor corner to the transistor corner and the low supplies to the
slow transistors. The specification's ranges allow every process with either
passive corner, either supply end and either temperature end, so the
crossings below were run once by hand, outside CI. Every figure here is from
the schematic.

Corners
-------

``crossed/crossed.toml`` includes ``signoff/angdor.toml`` with its benches,
cells and rows, and adds seven corners. It sits outside ``signoff/`` so that
CI does not run it. ss_cold and tt are the locked corners, run again for
comparison, and ss_hot and ff_cold were run only where a table names them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - vpa (V)
     - Temperature (C)
     - res and cap
   * - ff_hot_rc_low
     - ff
     - 1.62
     - 1.6
     - 105
     - low
   * - ff_hot_rc_high
     - ff
     - 1.62
     - 1.6
     - 105
     - high
   * - ss_hot_rc_low
     - ss
     - 1.62
     - 1.6
     - 105
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62
     - 1.6
     - -40
     - low
   * - ff_cold_rc_high
     - ff
     - 1.98
     - 2.5
     - -40
     - high
   * - tt_rc_high
     - tt
     - 1.8
     - 1.8
     - 27
     - high
   * - tt_rc_low
     - tt
     - 1.8
     - 1.8
     - 27
     - low
   * - ss_cold (locked)
     - ss
     - 1.62
     - 1.6
     - -40
     - high
   * - tt (locked)
     - tt
     - 1.8
     - 1.8
     - 27
     - typical

Runs
----

Every figure below was made at commit 020a1f6, whose circuits, benches and
measurement scripts equal those of b279c91, by

::

    signoff sim crossed/crossed.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossed/BENCH/CORNER

one bench at one corner a run, at most two runs at a time. The runs of ``drive_ac``, ``combiner_ac``, ``stage_cout``,
``bias_check``, ``startup``, ``quiescent`` and ``stability`` at the crossed
corners, ss_cold and tt were made without ``--samples 0``, which changes
nothing for benches without mismatch rows. The two crossed sweeps were also
made without it, and that command was stopped once it had begun the mismatch
samples of ``de_backoff_mismatch``; their figures are the nominal runs'
own, read from the ``post.log`` of each run folder, and no row verdict was
printed for them. ``wake`` needs ``build/sequencer.vvp``, so ``make all`` was
run before it.

Under ``--corner`` signoff judges every row of the bench at the named corner
and applies the row's ``at``. ``quiescent`` therefore runs at vpa 1.8 V at
every corner, and ``sweep`` runs its deck twice at the vpa 1.6 V corners
(once for the corner and once for psat), with equal results.

Limits are the specification's rows and the project's rows in
``signoff/angdor.toml``. A figure without a limit is printed by the bench to
explain the others.

Splitter and drivers
--------------------

``drive_ac``: small-signal gate amplitudes at 900 MHz, with the splitter and
drivers loaded by the stages. ``split_ratio`` is the lag output over the lead
output of the RC-CR splitter, and the gains are from the pins to each stage
gate.

.. list-table::
   :header-rows: 1

   * - Corner
     - gate_ratio
     - gate_phase_deg
     - split_ratio
     - main_gate_gain_db
     - aux_gate_gain_db
   * - Limit
     - 2.3 to 2.6 (stretch)
     - -95 to -85 (stretch)
     -
     -
     -
   * - ff_hot_rc_low
     - 0.693
     - -88.4
     - 0.602
     - 2.27
     - -0.92
   * - ff_hot_rc_high
     - 1.152
     - -88.5
     - 1.004
     - 1.10
     - 2.33
   * - ss_hot_rc_low
     - 0.733
     - -90.2
     - 0.598
     - 3.21
     - 0.51
   * - ss_cold_rc_low
     - 0.688
     - -90.3
     - 0.573
     - 4.16
     - 0.92
   * - ff_cold_rc_high
     - 1.084
     - -88.4
     - 0.960
     - 5.72
     - 6.42
   * - tt_rc_high
     - 1.155
     - -89.5
     - 0.972
     - 3.13
     - 4.38
   * - tt_rc_low
     - 0.695
     - -89.4
     - 0.583
     - 4.28
     - 1.13
   * - ss_cold
     - 1.141
     - -90.4
     - 0.955
     - 3.03
     - 4.18
   * - tt
     - 0.910
     - -89.5
     - 0.765
     - 3.81
     - 2.99

Combiner
--------

``combiner_ac``: passive efficiency and main load of the combiner, both
stages at their quiescent point (ohm for the loads).

.. list-table::
   :header-rows: 1

   * - Corner
     - eff_backoff_pct
     - eff_peak_pct
     - load_ratio
     - main_r_backoff_ohm
     - main_x_backoff_ohm
     - main_r_peak_ohm
     - main_x_peak_ohm
   * - Limit
     - at least 43
     - at least 58
     - at least 1.5
     -
     -
     -
     -
   * - ff_hot_rc_low
     - 43.5
     - 60.7
     - 1.35
     - 276
     - 62
     - 204
     - -33
   * - ff_hot_rc_high
     - 43.7
     - 63.2
     - 1.88
     - 227
     - -42
     - 121
     - -63
   * - ss_hot_rc_low
     - 43.6
     - 60.7
     - 1.36
     - 277
     - 59
     - 204
     - -35
   * - ss_cold_rc_low
     - 43.6
     - 60.6
     - 1.35
     - 277
     - 64
     - 205
     - -32
   * - ff_cold_rc_high
     - 43.9
     - 62.9
     - 1.84
     - 236
     - -31
     - 128
     - -59
   * - tt_rc_high
     - 43.7
     - 63.2
     - 1.87
     - 229
     - -40
     - 122
     - -62
   * - tt_rc_low
     - 43.6
     - 60.6
     - 1.34
     - 277
     - 66
     - 206
     - -30
   * - ss_cold
     - 43.7
     - 63.2
     - 1.88
     - 229
     - -41
     - 122
     - -62
   * - tt
     - 44.3
     - 62.5
     - 1.62
     - 261
     - -1
     - 161
     - -62
   * - ss_hot
     - 43.6
     - 63.3
     - 1.89
     - 226
     - -43
     - 120
     - -63
   * - ff_cold
     - 43.6
     - 60.2
     - 1.31
     - 272
     - 83
     - 208
     - -18

Stage
-----

``stage_cout``: differential output capacitance of both stages and gate
capacitance of the main stage.

.. list-table::
   :header-rows: 1

   * - Corner
     - cdev_diff_pf
     - cdev_aux_diff_pf
     - cgate_diff_pf
   * - Limit
     - 0.4 to 0.6
     - 0.4 to 0.6
     -
   * - ff_hot_rc_low
     - 0.512
     - 0.479
     - 0.632
   * - ff_hot_rc_high
     - 0.510
     - 0.478
     - 0.619
   * - ss_hot_rc_low
     - 0.519
     - 0.489
     - 0.633
   * - ss_cold_rc_low
     - 0.508
     - 0.485
     - 0.637
   * - ff_cold_rc_high
     - 0.464
     - 0.446
     - 0.631
   * - tt_rc_high
     - 0.501
     - 0.474
     - 0.618
   * - tt_rc_low
     - 0.504
     - 0.476
     - 0.631
   * - ss_cold
     - 0.507
     - 0.484
     - 0.624
   * - tt
     - 0.502
     - 0.475
     - 0.624

Bias
----

``bias_check``: gate biases, reference and stage currents with no RF, and
the slowest settling after enable.

.. list-table::
   :header-rows: 1

   * - Corner
     - iq_main_ma
     - iq_aux_ma
     - vgm_v
     - vga_v
     - aux_offset_mv
     - vcas_v
     - iref_ua
     - settle_ns
   * - Limit
     - 1.6 to 6.4
     -
     -
     -
     -
     -
     -
     -
   * - ff_hot_rc_low
     - 4.59
     - 0.364
     - 0.574
     - 0.428
     - 146
     - 1.490
     - 33.4
     - 298
   * - ff_hot_rc_high
     - 3.47
     - 0.267
     - 0.555
     - 0.414
     - 141
     - 1.490
     - 24.5
     - 386
   * - ss_hot_rc_low
     - 4.23
     - 0.315
     - 0.645
     - 0.496
     - 149
     - 1.512
     - 34.1
     - 338
   * - ss_cold_rc_low
     - 2.96
     - 0.281
     - 0.734
     - 0.634
     - 101
     - 1.514
     - 24.1
     - 303
   * - ff_cold_rc_high
     - 2.41
     - 0.239
     - 0.653
     - 0.551
     - 102
     - 1.519
     - 18.5
     - 323
   * - tt_rc_high
     - 2.76
     - 0.217
     - 0.634
     - 0.514
     - 120
     - 1.606
     - 21.4
     - 352
   * - tt_rc_low
     - 3.76
     - 0.298
     - 0.650
     - 0.526
     - 124
     - 1.627
     - 29.4
     - 258
   * - ss_cold
     - 2.16
     - 0.205
     - 0.719
     - 0.622
     - 97
     - 1.509
     - 17.5
     - 407
   * - tt
     - 3.17
     - 0.251
     - 0.641
     - 0.519
     - 122
     - 1.617
     - 24.7
     - 284

``startup``: reference current after a slow supply ramp and after enable,
over that of a forced start.

.. list-table::
   :header-rows: 1

   * - Corner
     - ratio
     - ratio_ramp
     - ratio_enable
     - iref_ua
   * - Limit
     - at least 0.9
     -
     -
     - 12.25 to 49
   * - ff_hot_rc_low
     - 1.000
     - 1.000
     - 1.000
     - 33.4
   * - ff_hot_rc_high
     - 1.000
     - 1.000
     - 1.000
     - 24.5
   * - ss_hot_rc_low
     - 1.000
     - 1.000
     - 1.000
     - 34.1
   * - ss_cold_rc_low
     - 1.000
     - 1.000
     - 1.000
     - 24.1
   * - ff_cold_rc_high
     - 1.000
     - 1.000
     - 1.000
     - 18.5
   * - tt_rc_high
     - 1.000
     - 1.000
     - 1.000
     - 21.4
   * - tt_rc_low
     - 1.000
     - 1.000
     - 1.000
     - 29.4
   * - ss_cold
     - 1.000
     - 1.000
     - 1.000
     - 17.5
   * - tt
     - 1.000
     - 1.000
     - 1.000
     - 24.7

Quiescent current
-----------------

``quiescent``: current from both supplies, enabled with no RF, at vpa 1.8 V
at every corner. The row is specified at tt alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - iq_ma
     - iq_vpa_ma
     - iq_vdd_ma
   * - Limit
     - at most 25 (tt only)
     -
     -
   * - ff_hot_rc_low
     - 26.06
     - 4.99
     - 21.07
   * - ff_hot_rc_high
     - 20.77
     - 3.76
     - 17.01
   * - ss_hot_rc_low
     - 25.34
     - 4.56
     - 20.78
   * - ss_cold_rc_low
     - 21.57
     - 3.26
     - 18.30
   * - ff_cold_rc_high
     - 22.65
     - 2.60
     - 20.05
   * - tt_rc_high
     - 20.92
     - 2.98
     - 17.94
   * - tt_rc_low
     - 26.60
     - 4.06
     - 22.54
   * - ss_cold
     - 16.92
     - 2.38
     - 14.54
   * - tt
     - 23.29
     - 3.42
     - 19.87

Wake-up
-------

``wake``: time from enable to ready with the sequencer in co-simulation, gate
bias error when ready rises, and the vpa current peak as enable falls.

.. list-table::
   :header-rows: 1

   * - Corner
     - ready_ns
     - bias_error_pct
     - ipa_peak_en_low_ma
   * - Limit
     - at most 1000
     - at most 2
     -
   * - ff_hot_rc_low
     - 811.8
     - 0.004
     - 13.3
   * - ff_hot_rc_high
     - 811.8
     - 0.014
     - 11.8
   * - ss_hot_rc_low
     - 811.8
     - 0.006
     - 13.0
   * - ss_cold_rc_low
     - 811.9
     - 0.011
     - 15.8
   * - ff_cold_rc_high
     - 811.8
     - 0.004
     - 10.5
   * - tt_rc_high
     - 811.8
     - 0.022
     - 8.1
   * - tt_rc_low
     - 811.8
     - 0.005
     - 10.2
   * - ss_cold
     - 811.9
     - 0.038
     - 12.9
   * - tt
     - 811.8
     - 0.014
     - 8.9

Stability
---------

``stability``: least mu at the ports from 0.1 to 10 GHz, and the worst
kicked response of the inner loops.

.. list-table::
   :header-rows: 1

   * - Corner
     - mu_min
     - kick_worst
   * - Limit
     - at least 1
     - at most 0.1
   * - ff_hot_rc_low
     - 1.0260
     - 0.0105
   * - ff_hot_rc_high
     - 1.0258
     - 0.0101
   * - ss_hot_rc_low
     - 1.0260
     - 0.0106
   * - ss_cold_rc_low
     - 1.0260
     - 0.0100
   * - ff_cold_rc_high
     - 1.0258
     - 0.0117
   * - tt_rc_high
     - 1.0258
     - 0.0115
   * - tt_rc_low
     - 1.0260
     - 0.0106
   * - ss_cold
     - 1.0258
     - 0.0097
   * - tt
     - 1.0259
     - 0.0110

The four mu cases give the same figure to four places at every corner, as at
the locked corners in ``doc/stability.rst``.

Input-power sweep
-----------------

``sweep`` was run at ff_hot_rc_low and ss_hot_rc_low, and at ss_hot and tt
for comparison. Back-off is 6 dB below each run's own psat.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - ff_hot_rc_low
     - ss_hot_rc_low
     - ss_hot
     - tt, vpa 1.6 V
     - tt, vpa 1.8 V
   * - psat_dbm
     - psat
     - at least 12 (vpa 1.6 V)
     - 11.93
     - 12.61
     - 14.54
     - 15.85
     - 16.81
   * - de_backoff_pct
     - de_backoff
     - at least 20
     - 18.40
     - 19.96
     - 21.24
     - 26.18
     - 26.66
   * - gain_backoff_db
     - gain_backoff
     - at least 10
     - 10.9
     - 12.3
     - 11.1
     - 13.5
     - 14.2
   * - ampm_deg
     - ampm
     - at most 10 (stretch)
     - 15.1
     - 13.6
     - 4.0
     - 1.9
     - 3.8
   * - settle_db
     - sweep_settled
     - at most 0.05
     - 0.0019
     - 0.0026
     - 0.0315
     - 0.0068
     - 0.0076
   * - gain_step_db
     - gain_flat
     - at most 0.25
     - 0.018
     - 0.040
     - 0.039
     - 0.056
     - 0.057
   * - aux_cost_pts
     - aux_cost
     - -10 to 2.6
     - not printed
     - not printed
     - 3.48
     - -3.81
     - -3.29
   * - load_ratio
     - load_ratio
     - at least 1.5
     - 0.87
     - 0.87
     - 1.24
     - 1.26
     - 1.23
   * - idrv_min_ratio
     - driver_linear
     - at least 0.1
     - 0.0017
     - 0.0012
     - 1.7e-05
     - 6.9e-06
     - 6.9e-06
   * - bias_sag_mv
     - bias_sag
     - at most 10
     - 1.96
     - 1.29
     - 2.44
     - 6.52
     - 7.20
   * - gain_ss_db
     -
     -
     - 9.63
     - 10.45
     - 5.68
     - 9.40
     - 9.47
   * - pin_sat_dbm
     -
     -
     - 5.30
     - 5.16
     - 11.87
     - 9.45
     - 10.33
   * - de_sat_pct
     -
     -
     - 26.9
     - 27.5
     - 33.0
     - 34.5
     - 35.1
   * - device_eff_backoff_pct
     -
     -
     - 41.6
     - 45.2
     - 42.6
     - 52.7
     - 53.7
   * - passive_eff_backoff_pct
     -
     -
     - 44.1
     - 44.1
     - 49.8
     - 49.6
     - 49.6
   * - aux_main_ratio_sat
     -
     -
     - 0.83
     - 0.99
     - 1.06
     - 1.33
     - 1.32
   * - aux_lag_sat_deg
     -
     -
     - 79.8
     - 82.3
     - 99.8
     - 101.3
     - 99.7
   * - gate_ratio_sat
     -
     -
     - 0.866
     - 0.899
     - 0.977
     - 0.966
     - 0.967
   * - rload_main_backoff_ohm
     -
     -
     - 136
     - 136
     - 180
     - 172
     - 172
   * - rload_main_sat_ohm
     -
     -
     - 155
     - 156
     - 145
     - 137
     - 140
   * - idm_sat_ma
     -
     -
     - 16.7
     - 17.1
     - 19.7
     - 22.3
     - 24.5
   * - ida_sat_ma
     -
     -
     - 13.9
     - 17.0
     - 20.8
     - 29.6
     - 32.5
   * - de_backoff_ref_pct
     -
     -
     - not printed
     - not printed
     - 24.7
     - 22.4
     - 23.4

At ff_hot_rc_low and ss_hot_rc_low the aux-off reference sweep starts at
6.8 and 7.8 dBm of output, above the back-off targets of 5.9 and 6.6 dBm,
so ``de_backoff_ref_pct`` and ``aux_cost_pts`` were not printed, and the row
aux_cost would fail as not measured.

Missed rows
-----------

These rows were missed on the schematic at a crossed corner:

- combiner_load_ratio (at least 1.5): 1.35 at ff_hot_rc_low, 1.36 at
  ss_hot_rc_low, 1.35 at ss_cold_rc_low and 1.34 at tt_rc_low. It is met at
  every corner with res and cap high (1.84 to 1.88) and at tt (1.62). The
  locked ff_cold, which also runs them low, gives 1.31. The absorbed MIM
  capacitors of the combiner are 11% low at cap low while its coils do not
  move, so the main load at back-off turns inductive (277+j62 ohm against
  261-j1 ohm at tt) and the load at the peak stays high (204-j33 ohm against
  161-j62 ohm).
- psat (at least 12 dBm at vpa 1.6 V): 11.93 dBm at ff_hot_rc_low. The sweep
  table shows the main drain amplitude at 3.0 V by 0 dBm available while the
  aux carries 6.1 mA against the main's 15.3 mA. The gain is down 3 dB at
  5.3 dBm available, where the aux current is 0.83 of the main's and lags it
  by 80 degrees (1.33 and 100 degrees at tt), and the output still rises to
  14.8 dBm at 20 dBm available. The aux gate gets 3.9 dB less small-signal
  drive than at tt (``aux_gate_gain_db`` -0.92 against 2.99 dB): the
  splitter's lag output is 1.2 dB lower, because its ratio to the lead output
  is the product of the splitter's own resistor and capacitor, both low here
  (``split_ratio`` 0.60 against 0.76), and the aux driver gives 2.7 dB less
  gain, of which 0.6 dB is its low poly load (against ff_hot_rc_high) and
  the rest the fast devices at 105 C and vdd 1.62 V.
- de_backoff (at least 20%): 18.40% at ff_hot_rc_low and 19.96% at
  ss_hot_rc_low, against 21.24% at ss_hot, which differs from ss_hot_rc_low
  only in the passives. From ss_hot to ss_hot_rc_low the passive efficiency
  at back-off falls from 49.8 to 44.1%, the main load at back-off from 180
  to 136 ohm and the aux lag at psat from 100 to 82 degrees, while the
  device efficiency rises from 42.6 to 45.2%. The loss is therefore the
  combiner's detuning at cap low. At ff_hot_rc_low the device efficiency is
  also low (41.6%).
- aux_cost (-10 to 2.6 points): not measured at ff_hot_rc_low and
  ss_hot_rc_low, because the aux-off reference sweep starts above the
  back-off output. At ss_hot it is 3.48 points, a miss at a locked corner.
- load_ratio (at least 1.5): 0.87 at ff_hot_rc_low and ss_hot_rc_low, where
  the main load rises from back-off to psat (136 to 155 and 156 ohm). It is
  also missed at ss_hot (1.24) and at tt (1.26 at vpa 1.6 V, 1.23 at 1.8 V).
- driver_linear (at least 0.1): 0.0017 at ff_hot_rc_low and 0.0012 at
  ss_hot_rc_low, so a driver input device cuts off near the psat drive. It
  is also missed at ss_hot (1.7e-5) and at tt (6.9e-6).
- quiescent (at most 25 mA, specified at tt alone and run here at vpa 1.8 V):
  26.60 mA at tt_rc_low, 26.06 mA at ff_hot_rc_low and 25.34 mA at
  ss_hot_rc_low. The constant-gm reference is set by a res_high_po resistor,
  so it rises to 29.4 uA at tt_rc_low (24.7 uA at tt), and the four driver
  sides follow it (22.5 mA from vdd against 19.9 mA at tt).
- drive_ratio (stretch, 2.3 to 2.6): 0.69 to 1.16 at every corner, tt (0.91)
  and ss_cold (1.14) included.
- ampm (stretch, at most 10 degrees): 15.1 degrees at ff_hot_rc_low and 13.6
  degrees at ss_hot_rc_low, against 4.0 at ss_hot and 3.8 at tt.

Every other row of the benches above was met at every corner it was run at:
drive_phase, combiner_eff_backoff, combiner_eff_peak, stage_cdev,
stage_cdev_aux, bias_main_current, startup, startup_reference, wake_time,
wake_bias, stability, stability_kick, gain_backoff, sweep_settled, gain_flat
and bias_sag. The margins of stability (mu_min 1.026) and combiner_eff_backoff
(43.5% against 43) are small at every corner, crossed or locked.

Later runs
----------

The figures above were made on the schematic stage, before the drawn
stage's extraction entered the macro (eded811), the junction perimeters were
corrected (50b55cc) and the splitter's capacitors grew to 1.40 pF. Only these were run again, by the same
command in clones of commit 58172f7 (``doc/failures.rst``, Crossed corners
with low resistors and capacitors):

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Commit 58172f7
     - With the 1.40 pF splitter
   * - ``sweep`` at ff_hot_rc_low: psat, de_backoff
     - 11.31 dBm, 18.46%
     - 11.60 dBm, 19.00%
   * - ``sweep`` at ss_hot_rc_low: psat, de_backoff
     - 11.94 dBm, 20.18%
     - 12.23 dBm, 20.75%
   * - ``quiescent`` at tt_rc_low
     - 26.56 mA
     - not run, the splitter carries no dc current

Every other bench above was not run again.

Margin at the slow corner
-------------------------

The drivers' bias, the auxiliary driver's loads, the splitter and the main
replica changed for the margin at ss_hot (``doc/drive_budget.rst``), and
every crossing was run again on the drawn stage's lumped netlist, by
``signoff sim crossed/crossed.toml sweep stress quiescent drive_ac --corner
C --samples 0`` in a clone of commit b3d63b5 (11 min 48 s on 8 cores, 86
minutes of CPU). psat is at vpa 1.6 V and stress at vpa 2.5 V, as in the
rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - psat (dBm)
     - de_backoff (%)
     - gain_backoff (dB)
     - quiescent, vpa 1.8 V (mA)
     - stress, thin and thick (V)
   * - ff_hot_rc_low
     - 14.06
     - 21.8
     - 9.86
     - 28.7
     - 1.55, 5.13
   * - ff_hot_rc_high
     - 13.89
     - 21.8
     - 10.10
     - 21.7
     - 1.50, 4.94
   * - ss_cold_rc_low
     - 15.67
     - 26.9
     - 13.89
     - 22.6
     - 1.78, 5.21
   * - ss_hot_rc_low
     - 14.05
     - 22.7
     - 12.22
     - 31.1
     - 1.55, 5.08
   * - ff_cold_rc_high
     - 16.54
     - 30.1
     - 19.04
     - 21.4
     - 1.84, 5.18
   * - tt_rc_high
     - 15.82
     - 26.8
     - 13.52
     - 20.8
     - 1.69, 5.11
   * - tt_rc_low
     - 15.74
     - 26.3
     - 13.59
     - 28.0
     - 1.76, 5.25

psat and de_backoff now meet their rows at every crossing, where commit
58172f7 with the 1.40 pF splitter had missed both at ff_hot_rc_low. The
gain at back-off misses its 10 dB at ff_hot_rc_low by 0.14 dB and holds
0.10 dB at ff_hot_rc_high. The sweep alone at ff_hot_rc_high, on a copy
of commit 82bf791 from before the margin work with the stage's lumped
netlist given as its schematic, read 8.99 dB, so that corner had missed the
row unseen since the drawn stage entered the macro. The quiescent current rises at low resistors, because the drivers
now follow the constant-gm reference without the tail switch's
degeneration (26.6 mA at tt_rc_low on commit 58172f7). The rows hold the
quiescent current at tt alone. The intermediate circuit of commit 3db1b29,
with the auxiliary still on the lead outputs, read psat 10.22 and 10.46 dBm
and de_backoff 16.3% and 18.3% at ff_hot_rc_low and ss_hot_rc_low, and
9.59 dB of gain at ff_hot_rc_high, by the same command.

Not run
-------

- ``sweep`` at ff_hot_rc_high, ss_cold_rc_low, ff_cold_rc_high, tt_rc_high,
  tt_rc_low, ss_cold and ff_cold, and its mismatch samples at any corner.
- ``system``, ``stress`` and ``powerdown`` at any crossed corner.
- ``quiescent`` at the corners' own vpa (the row's vpa 1.8 V was applied).
- ``combiner_ac`` at ss_hot and ff_cold was run; no other bench was run at
  those two corners.
- No extracted netlist exists, so nothing here is on a layout.
