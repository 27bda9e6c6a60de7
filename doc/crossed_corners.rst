Crossed corners
===============

The locked corners tie the resistor and capacitor corner to the transistor
corner and the low supplies to the slow transistors. The specification's
ranges also allow the crossings below, which are run by hand outside CI.
With low resistors and capacitors the RC-CR splitter gives the auxiliary
more drive than the main, the constant-gm reference rises, and the
combiner's MIM capacitors fall 11% while its coils stay. These three effects
are behind the misses that the locked corners do not share, apart from the
gain at back-off at the fast, hot crossings.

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

Every figure on this page is from a clone of commit 8ad7121 after ``make
all``, with the drawn stage simulated from its lumped RC netlist and the
other blocks from their schematics. Each crossing C had two calls:

::

    signoff sim crossed/crossed.toml drive_ac stage_cout bias_check quiescent \
        wake stability powerdown startup stress system \
        --corner C --samples 0 -j 1 --out /tmp/crossed/blocks_C
    signoff sim crossed/crossed.toml sweep combiner_ac --corner C --samples 0 -j 1 \
        --out /tmp/crossed/sweep_C

with ``--at vpa=1.6`` added to the sweep where the corner's own vpa is
1.6 V. Five calls ran at a time. signoff applies each row's ``at``, so
quiescent runs at vpa 1.8 V, powerdown and powerdown_logic at 105 C, and
stress_core and stress_cascode at vpa 2.5 V. stress_settled is read at the
corner's own vpa, so stress runs twice. At ff_cold_rc_high, tt_rc_high and
tt_rc_low the sweep runs a second time at vpa 1.6 V for psat. The fourteen
calls took 64.7 minutes of CPU (``/usr/bin/time``) and about 15 minutes of
wall time. A block call took 3.4 to 3.8 minutes of CPU, a sweep at vpa
1.6 V 3.6 to 4.0 and a sweep run twice 8.0 to 8.3.

Figures
-------

A bold figure misses its row, or the project's margin row where two rows
share a figure. Stretch rows gate nothing.

=================================  =====================  ==============  ===============  ===============  ==============  ================  ===========  ===========
Row                                Limit                  ff_hot_rc_low   ff_hot_rc_high   ss_cold_rc_low   ss_hot_rc_low   ff_cold_rc_high   tt_rc_high   tt_rc_low
=================================  =====================  ==============  ===============  ===============  ==============  ================  ===========  ===========
psat, psat_margin                  at least 12, 13.5 dBm  14.33           13.73            15.40            14.15           16.22             15.51        15.66
de_backoff, de_backoff_margin      at least 20, 22 %      22.42           22.33            28.35            23.08           32.08             28.01        27.21
gain_backoff, gain_backoff_margin  at least 10, 11 dB     **10.75**       11.09            13.48            13.01           19.35             14.02        13.94
ampm (stretch)                     at most 10 deg         **22.6**        6.1              **26.9**         **21.9**        6.2               6.9          **24.4**
stress_core                        at most 1.98 V         1.607           1.619            1.609            1.604           1.955             1.794        1.784
stress_cascode                     at most 5.5 V          5.06            4.93             5.13             5.03            5.11              5.04         5.17
quiescent                          at most 25 mA (tt)     **28.8**        21.8             22.4             **31.2**        21.3              20.8         **28.0**
powerdown                          at most 10 uA          0.77            0.78             0.56             0.56            0.95              0.71         0.71
powerdown_logic                    at most 1 uA           0.43            0.43             0.39             0.39            0.54              0.45         0.45
function, function_tt              at least 12 dBm        14.77           14.28            15.47            14.52           19.67             16.30        16.72
wake_time                          at most 1000 ns        811.8           811.8            811.9            811.8           811.7             811.8        811.8
wake_bias                          at most 2 %            0.004           0.041            0.019            0.004           0.009             0.023        0.007
startup                            at least 0.9           1.000           1.000            1.000            1.000           1.000             1.000        1.000
startup_reference                  12.25 to 49 uA         33.4            24.4             24.1             34.1            18.5              21.4         29.4
stability                          at least 1             1.0261          1.0259           1.0262           1.0262          1.0259            1.0259       1.0262
stability_kick                     at most 0.1            0.0100          0.0094           0.0097           0.0100          0.0117            0.0112       0.0105
bias_main_current                  1.6 to 6.4 mA          5.21            3.94             3.42             4.86            2.78              3.17         4.31
combiner_eff_backoff               at least 43 %          45.0            44.6             44.1             44.7            44.3              44.2         44.5
combiner_eff_peak                  at least 58 %          59.7            61.8             59.2             59.5            61.2              61.5         59.4
combiner_load_ratio                at least 1.5           1.51            1.63             1.53             1.51            1.66              1.64         1.53
stage_cdev                         0.416 to 0.624 pF      0.520           0.528            0.508            0.524           0.475             0.516        0.506
stage_cdev_aux                     0.512 to 0.768 pF      0.634           0.640            0.655            0.648           0.621             0.643        0.642
sweep_settled                      at most 0.05 dB        0.0095          0.0360           0.0080           0.0073          0.0274            0.0330       0.0053
stress_settled                     at most 0.05 dB        0.0043          0.0355           0.0075           0.0025          0.0290            0.0331       0.0028
gain_flat                          at most 0.25 dB        0.005           0.011            0.020            0.010           0.060             0.026        0.013
gain_expansion                     at most 3 dB           2.00            2.25             **3.94**         2.49            **6.55**          **4.18**     **3.47**
load_ratio                         at least 1.5           **1.36**        **1.34**         1.53             **1.36**        1.58              1.53         1.53
aux_share_sat                      1.0 to 1.3             1.05            **0.77**         1.14             1.06            1.04              **0.97**     1.14
driver_linear                      at least 0.1           **1.5e-3**      **1.6e-4**       **5.5e-6**       **1.1e-2**      **3.4e-8**        **1.6e-6**   **1.5e-5**
bias_sag                           at most 10 mV          1.6             1.2              4.8              1.2             5.1               4.8          8.4
aux_cost                           -10 to 1.5 points      **4.80**        **2.26**         1.02             **3.86**        -3.14             0.40         **2.78**
=================================  =====================  ==============  ===============  ===============  ==============  ================  ===========  ===========

Misses
------

Rows of the specification:

- quiescent (at most 25 mA, vpa 1.8 V): 28.8 mA at ff_hot_rc_low, 31.2 mA
  at ss_hot_rc_low and 28.0 mA at tt_rc_low, against 23.8 mA at tt. The
  row holds the typical corner alone, and of the two crossings with typical
  transistors tt_rc_high meets it (20.8 mA). The constant-gm reference is
  set by a poly resistor, so ``bias_check`` reads 29.4 to 34.1 uA at the
  three crossings that miss, against 18.5 to 24.4 uA at high resistors, and
  the drivers follow it.

Every other row of the specification that these benches print (function,
psat, de_backoff, gain_backoff, stress_core, stress_cascode, powerdown,
wake_time, wake_bias, startup and stability) is met at every crossing.
de_backoff holds 2.33 points at ff_hot_rc_high, stress_core 25 mV at
ff_cold_rc_high, and stability reads 1.026 at every crossing.

Rows of the project:

- gain_backoff_margin (at least 11 dB): 10.75 dB at ff_hot_rc_low, where
  the small-signal gain is the lowest of any corner, since fast devices at
  105 C and vdd 1.62 V leave the drivers the least gain.
- aux_cost (at most 1.5 points): 4.80 at ff_hot_rc_low, 3.86 at
  ss_hot_rc_low, 2.78 at tt_rc_low and 2.26 at ff_hot_rc_high. The
  splitter's lag output over its lead output goes inversely with the
  product of its resistance and capacitance. ``drive_ac`` reads the
  auxiliary gate's small-signal amplitude over the main's as 1.13 to 1.23
  at low passives against 0.68 to 0.73 at high, so at low passives the
  auxiliary already conducts at back-off.
- gain_expansion (at most 3 dB): 3.94 dB at ss_cold_rc_low, 6.55 dB at
  ff_cold_rc_high, 4.18 dB at tt_rc_high and 3.47 dB at tt_rc_low, as at
  the locked corners. The three hot crossings meet it.
- load_ratio (at least 1.5): 1.34 to 1.36 at ff_hot_rc_low,
  ff_hot_rc_high and ss_hot_rc_low, met at the other four.
- aux_share_sat (1.0 to 1.3): 0.77 at ff_hot_rc_high and 0.97 at
  tt_rc_high, where high passives give the aux the least drive.
- driver_linear (at least 0.1): 3.4e-8 to 1.1e-2 at every crossing, as at
  the locked corners.

combiner_load_ratio, read as |Z|\ :sup:`2`/Re(Z), is met at every crossing
(1.51 to 1.66). Of the stretch rows, ampm misses at the four crossings with
low passives, 21.9 to 26.9 degrees.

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

The circuit of 948805b differs from b3d63b5 in the combiner's main node
(7ff21f9) and the auxiliary's bias drop (14e8f76), and that of 8ad7121 from
948805b in the enable dividers (27bb162) and in the splitter at 152 ohm with
10 pF coupling capacitors (8403b71). A sweep on commit 27bb162 read
aux_share_sat 0.854 at ff_hot_rc_high and 1.002 at tt_rc_high, against
0.774 and 0.969 now.

Not run
-------

- The mismatch samples of de_backoff_mismatch and gain_backoff_mismatch,
  ``model`` and the sequencer's logic benches, at any crossing.
- quiescent at the corners' own vpa, since the row sets 1.8 V.
