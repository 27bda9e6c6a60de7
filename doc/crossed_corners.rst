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

Every figure on this page is from a clone of commit 948805b after ``make
all``, with the drawn stage simulated from its lumped RC netlist and the
other blocks from their schematics. Each crossing C had two calls:

::

    signoff sim crossed/crossed.toml drive_ac combiner_ac stage_cout bias_check \
        quiescent wake stability powerdown startup stress \
        --corner C --samples 0 -j 1 --out /tmp/crossed/blocks_C
    signoff sim crossed/crossed.toml sweep --corner C --samples 0 -j 1 \
        --out /tmp/crossed/sweep_C

with ``--at vpa=1.6`` added to the sweep where the corner's own vpa is
1.6 V. Two calls ran at a time. signoff applies each row's ``at``, so
quiescent runs at vpa 1.8 V, powerdown and powerdown_logic at 105 C, and
stress_core and stress_cascode at vpa 2.5 V. stress_settled is read at the
corner's own vpa, so stress runs twice. At ff_cold_rc_high, tt_rc_high and
tt_rc_low the sweep runs a second time at vpa 1.6 V for psat. The fourteen
calls took 57.8 minutes of CPU (``/usr/bin/time``) and 30 minutes 44 s of
wall time. A block call took 2.6 to 4.1 minutes of CPU, a sweep at vpa
1.6 V 2.8 to 4.1 and a sweep run twice 6.9 to 7.5.

The locked corners were run by the same two calls on the same commit, for
comparison only, in 31.9 minutes of CPU. Their figures below are marked as
locked.

Figures
-------

Rows at the crossings on the circuit of commit 948805b. The sweep and
``combiner_ac`` rows were run again on commit 318c027, which has the same
circuit and the sweep's present measurement (loads as V\ :sup:`2`/(2P),
the aux's cost at the reference's own 1 dB point where back-off lies past
it, and the combiner's load as |Z|\ :sup:`2`/Re(Z)), with
``signoff sim crossed/crossed.toml sweep combiner_ac --corner C --samples 0``
(and ``--at vpa=1.6`` at the 1.6 V crossings). The other rows are from the
calls above. A bold figure misses its row, or the project's margin row
where two rows share a figure. Stretch rows gate nothing.

Two rows here were read before their measurements changed. ampm took the
largest less the least phase of the sampled levels inside the window, which
leaves out the window's ends and reads about half the span, and stress_core
read only the stages, their cascodes and the driver input pairs, before the
enable gates were put 2% below vdd.

=================================  =====================  =============  ==============  ==============  =============  ===============  ==========  ==========
Row                                Limit                  ff_hot_rc_low  ff_hot_rc_high  ss_cold_rc_low  ss_hot_rc_low  ff_cold_rc_high  tt_rc_high  tt_rc_low
=================================  =====================  =============  ==============  ==============  =============  ===============  ==========  ==========
psat, psat_margin                  at least 12, 13.5 dBm  14.49          14.18           15.46           14.26          16.40            15.71       15.71
de_backoff, de_backoff_margin      at least 20, 22 %      **21.7**       22.7            27.3            22.2           31.1             27.7        26.1
gain_backoff, gain_backoff_margin  at least 10, 11 dB     **10.11**      **10.48**       13.03           12.34          18.85            13.58       13.44
ampm (stretch)                     at most 10 deg         **18.3**       4.5             **13.0**        **10.1**       6.4              2.9         **14.9**
stress_core                        at most 1.98 V         1.72           1.50            1.78            1.68           1.84             1.69        1.74
stress_cascode                     at most 5.5 V          5.06           4.91            5.14            5.02           5.11             5.04        5.17
quiescent                          at most 25 mA (tt)     **28.9**       21.9            22.4            **31.2**       21.3             20.8        **28.0**
powerdown                          at most 10 uA          0.78           0.78            0.56            0.56           0.95             0.71        0.71
powerdown_logic                    at most 1 uA           0.43           0.43            0.39            0.39           0.54             0.45        0.45
wake_time                          at most 1000 ns        811.8          811.8           811.9           811.8          811.7            811.8       811.8
wake_bias                          at most 2 %            0.003          0.040           0.016           0.004          0.010            0.021       0.005
startup                            at least 0.9           1.000          1.000           1.000           1.000          1.000            1.000       1.000
startup_reference                  12.25 to 49 uA         33.4           24.5            24.1            34.1           18.5             21.4        29.4
stability                          at least 1             1.0261         1.0259          1.0262          1.0262         1.0259           1.0259      1.0262
stability_kick                     at most 0.1            0.0100         0.0092          0.0096          0.0100         0.0113           0.0109      0.0103
bias_main_current                  1.6 to 6.4 mA          5.22           3.94            3.42            4.86           2.78             3.17        4.31
combiner_eff_backoff               at least 43 %          45.0           44.6            44.1            44.7           44.3             44.2        44.5
combiner_eff_peak                  at least 58 %          59.7           61.8            59.2            59.5           61.2             61.5        59.4
combiner_load_ratio                at least 1.5           1.51           1.63            1.53            1.51           1.66             1.64        1.53
stage_cdev                         0.416 to 0.624 pF      0.520          0.528           0.508           0.524          0.475            0.516       0.506
stage_cdev_aux                     0.512 to 0.768 pF      0.634          0.640           0.655           0.648          0.621            0.643       0.642
sweep_settled                      at most 0.05 dB        0.0089         0.0218          0.0057          0.0076         0.0187           0.0253      0.0042
stress_settled                     at most 0.05 dB        0.0023         0.0231          0.0004          0.0017         0.0213           0.0247      0.0016
gain_flat                          at most 0.25 dB        0.002          0.005           0.012           0.005          0.053            0.012       0.006
gain_expansion                     at most 3 dB           2.52           2.39            **4.33**        2.97           **6.48**         **4.35**    **4.15**
load_ratio                         at least 1.5           **1.32**       **1.37**        **1.49**        **1.31**       1.53             1.51        **1.48**
aux_share_sat                      1.0 to 1.3             1.07           **0.86**        1.15            1.09           1.06             1.00        1.15
driver_linear                      at least 0.1           **1.1e-4**     **4.2e-5**      **8.9e-8**      **1.5e-3**     **1.4e-7**       **4.5e-6**  **7.0e-6**
bias_sag                           at most 10 mV          2.0            1.6             5.2             1.4            5.6              5.7         9.1
aux_cost                           -10 to 1.5 points      **5.88**       **2.87**        **2.34**        **4.75**       -1.90            0.02        **4.15**
=================================  =====================  =============  ==============  ==============  =============  ===============  ==========  ==========

Misses
------

Rows of the specification:

- quiescent (at most 25 mA, vpa 1.8 V): 28.9 mA at ff_hot_rc_low, 31.2 mA
  at ss_hot_rc_low and 28.0 mA at tt_rc_low, against 23.8 mA at tt
  (locked). The row holds the typical corner alone, and of the two
  crossings with typical transistors tt_rc_high meets it (20.8 mA). The
  constant-gm reference is set by a poly resistor, so ``bias_check`` reads
  29.4 to 34.1 uA at the three crossings that miss, against 18.5 to 24.5 uA
  at high resistors, and the drivers follow it (``quiescent`` reads 23.0 to
  25.9 mA from vdd against 17.4 to 18.5 mA).

Every other row of the specification that these benches print (psat,
de_backoff, gain_backoff, stress_core, stress_cascode, powerdown, wake_time,
wake_bias, startup and stability) is met at every crossing. gain_backoff
holds 0.11 dB at ff_hot_rc_low, stress_core 0.14 V at ff_cold_rc_high, and
stability reads 1.026 at every crossing and locked corner.

Rows of the project:

- aux_cost (at most 1.5 points): 5.88 at ff_hot_rc_low, 4.75 at
  ss_hot_rc_low, 4.15 at tt_rc_low, 2.87 at ff_hot_rc_high and 2.34 at
  ss_cold_rc_low. The splitter's lag output over its lead output goes
  inversely with the product of its resistance and capacitance, and
  ``drive_ac`` reads 1.26 to 1.33 at low passives against 0.75 to 0.79 at
  high, so the auxiliary gate gets 1.35 to 1.47 times the main's
  small-signal amplitude and already conducts at back-off. At
  ff_hot_rc_high the class-C bias is the shallowest of the crossings
  (127 mV below the main gate and 0.43 mA of auxiliary current at rest in
  ``bias_check``).
- de_backoff_margin (at least 22%): 21.7% at ff_hot_rc_low, the same
  auxiliary cost with the lowest device efficiency at back-off of any
  crossing.
- gain_backoff_margin (at least 11 dB): 10.11 dB at ff_hot_rc_low and
  10.48 dB at ff_hot_rc_high. The small-signal gain there is 7.6 and 8.1
  dB, the lowest of any corner, since fast devices at 105 C and vdd 1.62 V
  leave the drivers the least gain (``drive_ac`` reads the main gate gain
  1.7 dB below that of tt_rc_low at ff_hot_rc_low).
- gain_expansion (at most 3 dB): 4.33 dB at ss_cold_rc_low, 6.48 dB at
  ff_cold_rc_high, 4.35 dB at tt_rc_high and 4.15 dB at tt_rc_low, as at
  the locked corners. The three hot crossings meet it.
- load_ratio (at least 1.5): 1.31 to 1.49 at five crossings, met at
  ff_cold_rc_high and tt_rc_high. At low passives the aux conducts at
  back-off, and at ff_hot_rc_high its share at psat is 0.86.
- aux_share_sat (1.0 to 1.3): 0.86 at ff_hot_rc_high, where the aux gets the
  least drive at the hottest corner.
- driver_linear (at least 0.1): 8.9e-8 to 1.5e-3 at every crossing, as at
  the locked corners.

combiner_load_ratio, read as |Z|\ :sup:`2`/Re(Z), is met at every crossing
(1.51 to 1.66), where Re(Z) had read 1.24 to 1.26 at low passives. Of the
stretch rows, ampm misses at the four crossings with low passives, 10.1 to
18.3 degrees, where the auxiliary current lags the main's by 74 to 85
degrees at psat against 91 to 93 degrees at high passives.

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

The circuit of 948805b differs from b3d63b5 in the combiner's main node
(7ff21f9) and the auxiliary's bias drop (14e8f76).

Not run
-------

- ``system`` (rows function and function_tt), the mismatch samples of
  de_backoff_mismatch and gain_backoff_mismatch, ``model`` and the
  sequencer's logic benches, at any crossing.
- quiescent at the corners' own vpa, since the row sets 1.8 V.
