Design failures
===============

Each entry gives what failed, its cause and its fix. Figures name the bench
and corner that made them; all are schematic runs.

Auxiliary gate phase
--------------------

With a balanced two-section splitter the auxiliary gate lagged the main gate
by 106 degrees and the auxiliary drain current lagged the main one by 113
degrees (``sweep``, tt), against a target of 86 to 90. The cause is the
auxiliary driver's three-times larger load resistor, which puts its output
pole with the stage gate capacitance well below the main driver's. The second
splitter section now has 0.35 pF on the lag outputs and 1.04 pF on the lead
outputs, which brought the current lag to 95 degrees at tt.

Start-up branch stuck off at ss_cold
------------------------------------

The first start-up branch joined the pmos and nmos gates of the constant-gm
core. At ss_cold the two thresholds add to more than 1.62 V, so the joined
state is itself stable and the reference stayed at 0.24 uA (``startup``,
ss_cold). The start-up
device now pulls the pmos gate to vss instead.

Bias reference in strong inversion
----------------------------------

With its nfets in strong inversion the constant-gm reference fell to 0.6 of
its tt value at ss_cold, which took the main stage's quiescent current down
to 1.5 mA (``bias_check``, ss_cold and tt). The core nfets are now w/l = 40 near weak inversion, which holds
ss_cold at 0.7 of tt.

Gain expansion of the class-AB main stage
-----------------------------------------

At a main quiescent current of 2.4 mA the small-signal gain was -1.6 dB and
the gain rose by 5 dB before compressing (``sweep``, tt, bench bias of
0.665 V), so 3 dB compression from the small-signal gain lay far beyond the
point where the gain had peaked. Raising the main gate bias to 0.72 V
(4.9 mA) gave a small-signal gain of 2.8 dB with 0.9 dB of expansion.

Auxiliary current short at psat
-------------------------------

With the 400 um stage the auxiliary stage gave only 0.64 of the main stage's
fundamental current at psat (``sweep``, tt), so psat was 11.8 dBm at tt and
7.7 dBm at ss_hot. The auxiliary driver's output can rise only by its dc drop
(about 0.7 V) when its devices cut off, and its rising edge is slowed by the
load resistor and the stage gate. The stage was widened to 900 um under a
1800 um cascode, the driver current raised to about 4.5 mA a side, and the
auxiliary bias brought to 92 mV below the main one. psat at vpa 1.6 V is now
15.5 dBm at tt and 13.4 dBm at ss_hot.

Gate biases sagging under drive
-------------------------------

vgm and vga fell by 20 to 55 mV at full drive, because the vga source was
1.3 kohm. The vga drop resistor is now 117 ohm carrying 32 mirror units.

Main gate swing capped
----------------------

With eight load units (75 ohm) the main driver's dc drop was 0.3 V, which
caps the main gate's upward swing and so the main stage's peak current. The
main driver now has five units (0.54 V drop).

psat collapsing at ss_hot
-------------------------

At ss_hot the auxiliary bias offset grows by about a fifth while the driver
swing shrinks at vdd 1.62 V, so a 0.25 V offset left the aux nearly off at
psat. The offset was reduced step by step (``sweep``, tt and ss_hot):

.. list-table::
   :header-rows: 1

   * - Offset
     - tt de_backoff
     - ss_hot psat
     - ss_hot de_backoff
   * - 0.20 V
     - 22.0%
     - 11.4 dBm
     - 14.3%
   * - 0.15 V
     - 22.2%
     - 12.5 dBm
     - 15.5%
   * - 0.12 V
     - 22.1%
     - 13.0 dBm
     - 15.8%
   * - 0.09 V (chosen)
     - 21.6%
     - 13.4 dBm
     - 15.8%
   * - 0.06 V
     - 20.9%
     - 13.8 dBm
     - 15.4%

Auxiliary lag at ss_hot
-----------------------

After the stage was widened the auxiliary current lagged by 78 degrees at
ss_hot. The lead capacitors of the second splitter section were reduced to
0.67 pF, which gives 85 to 88 degrees.

Back-off drain efficiency at the slow corners (unmet)
-----------------------------------------------------

de_backoff is 15.8% at ss_hot and 18.0% at ss_cold against 20% (whole run of
``doc/runtime.rst``). With the aux held off the amplifier reaches only 18.4%
at ss_hot at the same output power, so no auxiliary bias setting can close
the row there. At back-off the passive efficiency is 43% at ss_hot against
49% at tt, and the device efficiency 37% against 43%. Attempts, each a
``sweep`` at tt and ss_hot:

1. Auxiliary bias depth from 0.06 to 0.20 V (table above): ss_hot
   de_backoff peaks at 15.8%.
2. Main replica ratio raised 1.5 times for more main quiescent current:
   ss_hot de_backoff 15.9%, and the tt quiescent current reached 24.98 mA.
3. Combiner re-generated with Ropt 160 and 170 ohm, k1 0.55 and 0.6, k2 0.9,
   n2 1.1 and 1.25: no gain at ss_hot, and tt de_backoff fell to between
   16.5% and 20.9%.
4. Absorbed capacitors 0.2 pF below the closed-form values (a cdev other
   than the measured one): ss_hot 17.0%, tt 22.0%, still short.

The slow MIM corner (about 11% high) detunes the 6 pF absorbed at the
auxiliary node, which is the main lever left. The row stays on
``signoff/pending``.

Power gain at back-off at ss_hot (unmet)
----------------------------------------

gain_backoff is 7.4 dB at ss_hot and 9.9 dB at ss_cold against 10 dB. The
splitter loses about 8 dB between the pins and the driver gates, and the
drivers' gain into the 0.63 pF (differential) stage gates is small. The
small-signal gain at ss_hot is 2.8 dB. Attempts:

1. Coupling capacitors of 6 and 8 pF (twice at 8 pF): less auxiliary current
   at psat, because the gate bias recovers more slowly from the drop of the
   driver's mean output under drive.
2. Gate-bias feeds of 1 kohm instead of 2 kohm: psat fell by 0.4 dB.
3. Auxiliary load of 2 and 3 units for more auxiliary gain: psat at ss_hot
   fell to 12.9 dBm and below, because the rising edge at the gate is set by
   the load resistor.
4. Stage widths of 600 and 1200 um: 600 um starves the aux, 1200 um loads the
   drivers (psat 12.6 dBm at tt, vpa 1.6 V).
5. More main quiescent current: the 25 mA limit at tt leaves 1.9 mA.

The row stays on ``signoff/pending``.

Auxiliary stage conducting at back-off (open)
---------------------------------------------

With the shallow auxiliary bias the amplifier is 3.3 points less efficient
at back-off than the same amplifier with the aux held off (``sweep``, tt,
``de_gain_backoff_pts``), so there is no Doherty efficiency gain at back-off
yet. A deeper auxiliary bias needs a larger auxiliary gate swing than a
resistor-loaded class-A driver gives at vdd 1.62 V.

Stability bench blind to the inner loops
----------------------------------------

The first stability bench took mu only at the ports of a copy of the
macro's wiring, and mu_min read 1.027 at every corner. mu is set there by
the combiner's S22 at 10 GHz, and a common-mode loop inside the macro never
reaches either port. The bench now runs on the macro and kicks the drain and
gate common modes, vcas, the bias core and the odd mode (``doc/stability.rst``).

To show that a probe catches such a loop, a copy of the macro was run once
at tt with -20 mS of common-mode conductance at the main drains. Each main
drain got four VCCS to vss, -10 mS each, controlled by v(mp, vpa) and
v(mn, vpa), so the differential mode and the quiescent point are unchanged.
This is not a planted fault and is not in CI. Commands, from commit f64d6db:

.. code-block:: sh

   mkdir -p build/neg20
   sed 's/^xmain gmp gmn mp mn vcas vss stage$/&\ngnegpp mp vss mp vpa -10m\ngnegpn mp vss mn vpa -10m\ngnegnp mn vss mp vpa -10m\ngnegnn mn vss mn vpa -10m/' \
       circuit/angdor.spice > build/neg20/angdor.spice
   sed 's|^.include circuit/angdor.spice|.include build/neg20/angdor.spice|' \
       bench/stability.spice > build/neg20/stability.spice
   sed 's|deck = "bench/stability.spice"|deck = "build/neg20/stability.spice"|' \
       signoff/angdor.toml > build/neg20/neg20.toml
   signoff sim build/neg20/neg20.toml stability --corner tt

.. list-table::
   :header-rows: 1

   * - Figure
     - Macro
     - Copy with -20 mS
   * - mu_min
     - 1.0274
     - 1.0274
   * - kick_drain_main_quiet
     - 0.000014
     - 0.99
   * - idle_quiet
     - 0.0000055
     - 1.92
   * - kick_drain_main_backoff
     - 0.0000096
     - 0.25
   * - kick_odd_backoff
     - 0.00060
     - 1.54
   * - kick_drain_main_psat
     - 0.0000068
     - 0.020
   * - kick_worst (row stability_kick, at most 0.1)
     - 0.014
     - 1.92

With the conductance the twin's main drain common mode swings 9.0 V at rest
with no kick at all, and mu does not move. The row stability_kick fails by a
factor of 19 while the row stability passes. At the psat drive the large
swing quenches the oscillation and that condition alone passes.
