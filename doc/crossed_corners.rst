Crossed corners
===============

The locked corners tie the resistor and capacitor corner to the transistor
corner and the low supplies to the slow transistors. The specification's
ranges also allow the crossings below, which are run by hand outside CI.
With low resistors and capacitors the RC-CR splitter gives the auxiliary
more drive than the main, the constant-gm reference rises, and the
combiner's MIM capacitors fall 11% while its coils stay. These three effects
are behind the misses that the locked corners do not share.

Corners
-------

``crossed/crossed.toml`` includes ``signoff/angdor.toml`` with its blocks,
benches and rows, and adds seven corners. It sits outside ``signoff/`` so
that CI never runs it. One further crossing, ff_hot_vpa_high (ff, vdd
1.62 V, vpa 2.5 V, 105 C, low resistors and capacitors), is a corner of
``signoff/angdor.toml`` itself, so CI runs every row there and the crossed
configuration inherits it.

===============  =======  =======  =======  ===============  ===========
Corner           Process  vdd (V)  vpa (V)  Temperature (C)  res and cap
===============  =======  =======  =======  ===============  ===========
ff_hot_rc_low    ff       1.62     1.6      105              low
ff_hot_rc_high   ff       1.62     1.6      105              high
ss_cold_rc_low   ss       1.62     1.6      -40              low
ss_hot_rc_low    ss       1.62     1.6      105              low
ff_cold_rc_high  ff       1.98     2.5      -40              high
tt_rc_high       tt       1.8      1.8      27               high
tt_rc_low        tt       1.8      1.8      27               low
===============  =======  =======  =======  ===============  ===========

Runs
----

Every figure on this page is from a clone of commit 6972b58 after ``make
all``, with the drawn stage simulated from its lumped RC netlist and the
other blocks from their schematics. Each crossing C had two calls:

::

    signoff sim crossed/crossed.toml drive_ac stage_cout bias_check quiescent \
        wake stability powerdown startup stress system \
        --corner C --samples 0 -j 1 --out OUT/blocks_C
    signoff sim crossed/crossed.toml sweep combiner_ac --corner C --samples 0 -j 1 \
        --out OUT/sweep_C

with OUT a folder outside the clone, and ``--at vpa=1.6`` added to the sweep where the corner's own vpa is
1.6 V. Four calls ran at a time, beside ``signoff run signoff/angdor.toml``
on the same commit. signoff applies each row's ``at``, so
quiescent runs at vpa 1.8 V, powerdown and powerdown_logic at 105 C, and
stress_core and stress_cascode at vpa 2.5 V. stress_settled is read at the
corner's own vpa, so stress runs twice. At ff_cold_rc_high, tt_rc_high and
tt_rc_low the sweep runs a second time at vpa 1.6 V for psat. The fourteen
calls took 98.8 minutes of user CPU time (``/usr/bin/time``) and about 39
minutes of wall time, both raised by sharing the machine with the sign-off
run. A block call took 5.1 to 6.2 minutes of CPU, a sweep at vpa 1.6 V 5.2
to 6.0 and a sweep run twice 11.6 to 13.2.

Figures
-------

A bold figure misses its row, or the project's margin row where two rows
share a figure. Stretch rows gate nothing.

=================================  =====================  ==============  ==============  ==============  ==============  ===============  ==============  ==============
Row                                Limit                  ff_hot_rc_low   ff_hot_rc_high  ss_cold_rc_low  ss_hot_rc_low   ff_cold_rc_high  tt_rc_high      tt_rc_low
=================================  =====================  ==============  ==============  ==============  ==============  ===============  ==============  ==============
psat, psat_margin                  at least 12, 13.5 dBm  14.63           14.23           15.32           14.36           16.25            15.63           15.71
de_backoff, de_backoff_margin      at least 20, 22 %      22.47           22.91           28.50           22.99           32.11            28.06           27.18
gain_backoff, gain_backoff_margin  at least 10, 11 dB     11.04           11.17           13.21           13.20           19.30            14.05           14.06
ampm (stretch)                     at most 10 deg         **20.3**        5.6             **26.6**        **20.3**        6.0              6.7             **23.2**
stress_core                        at most 1.98 V         1.607           1.617           1.609           1.605           1.953            1.793           1.784
stress_cascode                     at most 5.5 V          5.07            4.92            5.14            5.04            5.12             5.05            5.19
quiescent                          at most 25 mA (tt)     **29.0**        22.0            22.4            **31.4**        21.3             20.8            **28.0**
powerdown                          at most 10 uA          0.78            0.78            0.56            0.56            0.95             0.71            0.71
powerdown_logic                    at most 1 uA           0.43            0.43            0.39            0.39            0.54             0.45            0.45
function, function_tt              at least 12 dBm        14.97           14.52           15.45           14.65           19.67            16.38           16.76
wake_time                          at most 1000 ns        811.8           811.8           811.9           811.8           811.7            811.8           811.8
wake_bias                          at most 2 %            0.002           0.087           0.015           0.013           0.025            0.012           0.004
startup                            at least 0.9           1.000           1.000           1.000           1.000           1.000            1.000           1.000
startup_reference                  12.25 to 49 uA         33.3            24.4            24.1            34.1            18.5             21.4            29.4
stability                          at least 1             1.0261          1.0259          1.0262          1.0262          1.0259           1.0259          1.0262
stability_kick                     at most 0.1            0.0102          0.0094          0.0100          0.0102          0.0119           0.0114          0.0108
bias_main_current                  1.6 to 6.4 mA          5.21            3.94            3.42            4.86            2.78             3.17            4.31
combiner_eff_backoff               at least 43 %          45.2            44.9            44.0            44.8            44.2             44.2            44.5
combiner_eff_peak                  at least 58 %          59.8            62.0            59.1            59.5            61.2             61.5            59.4
combiner_load_ratio                at least 1.5           1.50            1.63            1.53            1.51            1.66             1.64            1.53
stage_cdev                         0.416 to 0.624 pF      0.520           0.528           0.508           0.524           0.475            0.516           0.506
stage_cdev_aux                     0.512 to 0.768 pF      0.624           0.634           0.654           0.645           0.621            0.643           0.642
sweep_settled                      at most 0.05 dB        0.0070          0.0256          0.0112          0.0038          0.0255           0.0268          0.0055
stress_settled                     at most 0.05 dB        0.0044          0.0309          0.0048          0.0026          0.0287           0.0283          0.0031
gain_flat                          at most 0.25 dB        0.006           0.011           0.020           0.010           0.059            0.025           0.013
gain_expansion                     at most 3 dB           2.42            2.41            **3.86**        2.80            **6.55**         **4.22**        **3.67**
load_ratio                         at least 1.5           **1.33**        **1.36**        1.51            **1.33**        1.56             1.52            1.51
aux_share_sat                      1.0 to 1.3             1.12            **0.87**        1.14            1.12            1.05             **0.99**        1.17
driver_linear                      at least 0.1           **1.4e-04**     **1.7e-04**     **3.8e-06**     **9.0e-03**     **4.2e-08**      **1.9e-06**     **9.9e-06**
bias_sag                           at most 10 mV          2.0             1.4             4.6             1.3             4.7              5.0             8.7
aux_cost                           -10 to 1.5 points      **5.47**        **2.71**        0.72            **4.19**        -3.15            0.05            **3.01**
=================================  =====================  ==============  ==============  ==============  ==============  ===============  ==============  ==============

Misses
------

Rows of the specification:

- quiescent (at most 25 mA, vpa 1.8 V): 29.0 mA at ff_hot_rc_low, 31.4 mA
  at ss_hot_rc_low and 28.0 mA at tt_rc_low, against 23.8 mA at tt. The
  row holds the typical corner alone, and of the two crossings with typical
  transistors tt_rc_high meets it (20.8 mA). The constant-gm reference is
  set by a poly resistor, so ``bias_check`` reads 29.4 to 34.1 uA at the
  three crossings that miss, against 18.5 to 24.4 uA at high resistors, and
  the drivers follow it.

Every other row of the specification that these benches print (function,
psat, de_backoff, gain_backoff, stress_core, stress_cascode, powerdown,
wake_time, wake_bias, startup and stability) is met at every crossing.
de_backoff holds 2.47 points at ff_hot_rc_low, stress_core 27 mV at
ff_cold_rc_high, and stability reads 1.026 at every crossing. The project's
margins on psat, de_backoff and gain_backoff are met at every crossing;
gain_backoff at ff_hot_rc_low, 11.04 dB, holds the least.

Rows of the project:

- aux_cost (at most 1.5 points): 5.47 at ff_hot_rc_low, 4.19 at
  ss_hot_rc_low, 3.01 at tt_rc_low and 2.71 at ff_hot_rc_high. The
  splitter's lag output over its lead output goes inversely with the
  product of its resistance and capacitance. ``drive_ac`` reads the
  auxiliary gate's small-signal amplitude over the main's as 1.17 to 1.30
  at low passives against 0.71 to 0.78 at high, so at low passives the
  auxiliary already conducts at back-off.
- gain_expansion (at most 3 dB): 3.86 dB at ss_cold_rc_low, 6.55 dB at
  ff_cold_rc_high, 4.22 dB at tt_rc_high and 3.67 dB at tt_rc_low, as at
  the locked corners. The three hot crossings meet it.
- load_ratio (at least 1.5): 1.33 to 1.36 at ff_hot_rc_low,
  ff_hot_rc_high and ss_hot_rc_low, met at the other four (1.51 to 1.56).
- aux_share_sat (1.0 to 1.3): 0.87 at ff_hot_rc_high and 0.99 at
  tt_rc_high, where high passives give the aux the least drive.
- driver_linear (at least 0.1): 4.2e-8 to 9.0e-3 at every crossing, as at
  the locked corners.

combiner_load_ratio, read as \|Z\|\ :sup:`2`/Re(Z), is met at every crossing
(1.50 to 1.66). Of the stretch rows, ampm misses at the four crossings with
low passives, 20.3 to 26.6 degrees.

Earlier circuits
----------------

Earlier hand runs at the crossings, each on the circuits of the named commit:

- 020a1f6 (circuits of b279c91, schematic stage): every block bench but
  stress and powerdown at the crossings, and the sweep at ff_hot_rc_low and
  ss_hot_rc_low only. psat read 11.93 dBm and de_backoff 18.40% at
  ff_hot_rc_low, combiner_load_ratio 1.34 to 1.36 at low passives and
  quiescent 26.60 mA at tt_rc_low.
- 58172f7 (drawn stage, corrected junction perimeters): psat 11.31 dBm and
  de_backoff 18.46% at ff_hot_rc_low, 11.60 dBm and 19.00% with the 1.40 pF
  splitter, whose attempts are in ``doc/failures.rst``.
- 3db1b29 (auxiliary on the splitter's lead outputs): psat 10.22 and 10.46
  dBm at ff_hot_rc_low and ss_hot_rc_low, and gain_backoff 9.59 dB at
  ff_hot_rc_high.
- 82bf791 (before the margin work, lumped stage given as its schematic):
  gain_backoff 8.99 dB at ff_hot_rc_high.
- b3d63b5 (swapped splitter, sweep, stress, quiescent and drive_ac at every
  crossing): gain_backoff 9.86 dB at ff_hot_rc_low and 10.10 dB at
  ff_hot_rc_high, quiescent 28.0 mA at tt_rc_low.

- 948805b (sweeps and combiner_ac again on 318c027, same circuit, with the
  AM-PM and stress readings of the time): de_backoff 21.7% and
  gain_backoff 10.11 dB at ff_hot_rc_low, gain_backoff 10.48 dB and
  aux_share_sat 0.86 at ff_hot_rc_high, and aux_cost 2.34 to 5.88 points at
  the four crossings with low passives and ff_hot_rc_high.
- 8ad7121 (every bench): gain_backoff 10.75 dB at ff_hot_rc_low,
  aux_share_sat 0.77 at ff_hot_rc_high and 0.97 at tt_rc_high, and aux_cost
  2.26 to 4.80 points at ff_hot_rc_high and three crossings with low
  passives.
- A copy of 46fd96a with the splitter at 127 ohm on both sides, 7 pF
  coupling and 2 kohm feeds, the drive chain of 948805b with the present
  enable dividers (sweep only): gain_backoff 10.10 dB at ff_hot_rc_low,
  aux_share_sat 0.85 at ff_hot_rc_high, aux_cost 2.44 to 5.89 points at the
  four crossings with low passives, load_ratio 1.31 to 1.36 at the three
  hot crossings, 1.49 at ss_cold_rc_low and 1.48 at tt_rc_low, and gain_expansion
  4.15 to 6.74 dB at the four crossings that miss it now. Against it every
  figure of the present circuit's misses is better or within a tenth, but
  driver_linear, whose figures are the cut-off input devices' leakage.

The circuit of 948805b differs from b3d63b5 in the combiner's main node
(7ff21f9) and the auxiliary's bias drop (14e8f76), and that of 8ad7121 from
948805b in the enable dividers (27bb162) and in the splitter at 152 ohm with
10 pF coupling capacitors (8403b71). That of 6972b58 differs from 8ad7121 in
the speed of the enable dividers (ac9dc56), in the splitter at 150 ohm on
the lead side and 141 ohm on the lag side, and in the aux's depth, which now
falls with temperature (``doc/failures.rst``).

Not run
-------

- The mismatch samples of de_backoff_mismatch and gain_backoff_mismatch,
  ``model`` and the sequencer's logic benches, at any crossing.
- quiescent at the corners' own vpa, since the row sets 1.8 V.
