Design failures
===============

Each entry gives what failed, its cause and its fix. Figures name the bench
and corner that made them; all are schematic runs.

Auxiliary gate phase (first cut)
--------------------------------

With a balanced two-section splitter the auxiliary drain current lagged the
main one by 113 degrees (``sweep``, tt, first cut), against a target of 86
to 90. The cause is the auxiliary driver's larger load resistor, whose
output pole with the stage gate lies below the main driver's. Unequal
capacitors in the second section brought the lag to 85 to 88 degrees over
the corners. The single RC-CR section that replaced both sections gives
90 degrees between its outputs at every frequency (``drive_ac``, -90.3
degrees at tt, -91.1 at ss_hot, -89.6 at ff_cold, on commit 0533628).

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
psat. Stepping the offset from 0.20 V down to 0.06 V in the first cut
raised psat at ss_hot from 11.4 to 13.8 dBm, and 0.09 V (13.4 dBm) was
kept for the back-off efficiency (``sweep``, tt and ss_hot, first cut).

Back-off efficiency and gain at the slow corners (first cut)
------------------------------------------------------------

The first cut reached 15.8% de_backoff and 7.4 dB gain_backoff at ss_hot
(whole run of commit 7e53c70). With the aux held off it reached only 18.4%,
so the loss lay in the combiner's passive efficiency at the high MIM corner
and in the drive. Four attempts on the auxiliary depth, the main current and
the combiner's closed-form parameters did not close it. The rework below
(one splitter section, the combiner at its back-off efficiency peak, 7 pF of
coupling) reached 21.2% and 11.1 dB at ss_hot (candidate 9 of
``doc/drive_budget.rst``).

Splitter loss
-------------

The two-section splitter lost about 8 dB between the pins and the driver
gates (``drive_ac`` at tt on commit e22e73c: -9.7 and -10.5 dB from the
source's EMF to the two outputs, -0.4 dB to the main gates after the
drivers), so gain_backoff was 7.4 dB at ss_hot. The second section and the
driver gates loaded the first. One RC-CR section of 100 ohm and 1.35 pF
now feeds the drivers directly (+3.1 dB to the main gates at tt), and its
amplitude ratio is turned to advantage by feeding the auxiliary from the
CR outputs, which grow at the slow corner (``doc/drive_budget.rst``).

Aux-off reference starving the main bias
----------------------------------------

The first aux-off reference on the macro itself grounded the auxiliary
gates, which pulled vga, and with it vgm, because vga was vgm less a drop.
The main stage turned off and the reference read -21 dBm at 2 dBm of drive
(``sweep``, tt, on commit 0533628's bench against the first-cut bias). The
auxiliary bias now has its own replica and drop, so grounding its gates
moves only vga. This also gives the main and auxiliary biases independent
mismatch draws.

Cascode bias above its headroom
-------------------------------

A stacked thick and thin diode for vcas settled at 1.72 V at tt and 1.75 V
at ff_cold (``quiescent``, commit 0533628 with that stack), with the mirror
in triode and the thin devices above their stress budget, because the thick
diode alone takes 0.91 V and the body effect raises the thin one to 0.8 V.
vcas is now a thick diode and a 1 kohm drop at 24 units (1.49 to 1.62 V).

Gate bias sag at ff_cold
------------------------

vgm fell 25 mV at the psat drive at ff_cold (``sweep``, ff_cold, on the tree
of commit 5c04555), because the stage gates return their second harmonic
through the 2 kohm feeds and the replica diode rectifies it. The main
replica now runs at twice the current (ratio 10 to the stage), and vgm, vga
and vcas have 5 to 10 pF of decoupling. At tt the worst sag fell from 11.8 to
6.3 mV and at ss_hot from 4.3 to 2.2 mV (``sweep`` candidates 6 and 8 of
``doc/drive_budget.rst``).

Stress read far past saturation
-------------------------------

The stress bench drove 16 dBm at every corner. At ff_cold (vpa 2.5 V) that
is 11.7 dB of compression, and the thin devices read 2.06 V against 1.98 V
(``stress``, ff_cold, commit d631da7). The bench now steps the drive in
2 dB steps and takes the peaks at the first step at or past 3 dB of
compression (8 dBm, 4.0 dB): 1.91 V and 5.48 V at ff_cold.

Combiner load real at the peak
------------------------------

Solving the network with the coils' resistance so that the main sees a real
load at both back-off and the peak holds the aux node at 6.2 pF, where the
back-off passive efficiency is 39.1% at tt and 34.4% at ss_hot
(``combiner_ac``, commit 5777df8), no better than the lossless closed form.
The back-off efficiency peaks at 4.7 pF. The generator now writes that aux
node, with the main node chosen to keep the back-off load real, and prints
both solutions: 44.3% at tt and 43.6% at both MIM corners, with 160-j64 ohm
at the peak at tt and a load ratio of 1.31 at ff_cold in the AC bench
(commit d03b364). de_backoff at ss_hot rose by 3.4 points in the sweep
(candidates 2 and 4 of ``doc/drive_budget.rst``).

Drivers cut off at the psat drive (unmet)
-----------------------------------------

The least driver drain current at the psat drive is below 0.01% of its
quiescent value at every corner (at most 1.3e-5 of it, whole CI run of
commit 2ae5f8d), against the project's 10% (row ``driver_linear``). Psat is 3 dB of compression from the small-signal gain,
and the class-AB main expands by about 5 dB first, so the psat drive lies
about 8 dB into compression and every input device of a class-A pair is
driven past cut-off there. Attempts, each a ``sweep`` at ss_hot
(``doc/drive_budget.rst``):

1. First cut, two sections: 8 nA at tt, 46 nA at ss_hot.
2. One section with the retuned combiner (candidate 4): 70 nA.
3. Main quiescent current 1.67 times larger to cut the expansion
   (candidate 5): 3.5 uA, and the tt quiescent current 25.3 mA.
4. Coupling 7 pF (candidate 9): 63 nA.

A linear drive to the psat drive needs the expansion gone, which means a
class-A main far beyond the 25 mA limit. The margin work tried the levers
again (``sweep`` at ss_hot, the slow-corner table of
``doc/drive_budget.rst``):

5. Main replica at 24 units (candidate 8): 4.6e-3, with psat 10.1 dBm at
   ff_cold and vpa 1.6 V and 26.5 mA at tt.
6. An 800 um stage with the main at 18 units and its drivers scaled
   (candidate 5): 1.1e-3.
7. Drivers biased from a replica of their tail switch (candidate 15):
   1.5e-3.

At ss_hot both gates clip near 1.1 V differential at the psat drive in every
candidate, because the auxiliary reaches its share of the current only
there. The row stays on ``signoff/pending``.

Load ratio (unmet)
------------------

The row load_ratio holds the main's load at back-off over the one at psat
to at least 1.5. Until this step the sweep read the load as Re(V/I) at the
combiner's port, which understates it by the current of the stage's own
capacitance, and every attempt recorded before (1.13 to 1.24 at ss_hot)
measured that quantity. Read as V\ :sup:`2`/(2P) of the main's fundamental
power, the tree of commit e4f4f9c gave 1.38 at ss_hot and 1.46 at the other
corners. The built circuit reads 1.42 at ss_hot and 1.20 at ff_hot_vpa_high, and 1.51 to 1.56 at tt, ss_cold and ff_cold (``signoff run signoff/angdor.toml`` on commit 6972b58). The network alone caps the
ratio, because its peak load is reactive, and the aux carries 0.1 to 0.2 of
the main's in-phase current at back-off, which lowers the back-off load.
Attempts, each a sweep of the corner table of ``doc/drive_budget.rst``
(ss_hot, then ff_cold):

1. Aux node 5.0 pF and main node 1.90 pF (candidate 1): 1.44, 1.43.
2. Main node 0.1 pF lower (candidate 6): 1.41, 1.45.
3. Main node 0.2 pF lower (candidate 9): 1.44, 1.45.
4. The aux's depth held over temperature with the main node 0.1 pF lower
   (candidate 10, built): 1.41, 1.50, and 1.53 at ss_cold.
5. The aux on the negated lead outputs (candidate 2): 1.29, 1.59.

At ss_hot the aux's share at psat stays near 0.9 (next entry), so the main's
peak load stays high. The row stays on ``signoff/pending``.

Auxiliary share at psat (unmet)
-------------------------------

The project's row aux_share_sat holds the aux's in-phase current 2P/\|V\| at
psat to 1.0 to 1.3 of the main's. The built circuit reads 0.90 at ss_hot, 0.94 at ss_cold, 1.08 at tt, 1.19 at ff_cold and 1.02 at ff_hot_vpa_high (``signoff run signoff/angdor.toml`` on commit 6972b58). At
ss_hot both gates clip near 1.1 V differential at the drivers' swing
ceiling, and the aux at 105 C carries the least current for that swing.
Attempts at ss_hot (``doc/drive_budget.rst``): more aux driver current and
less main (candidate 5) 0.92 with 0.6 dB of gain lost, the main driver on
six load units (7) 0.88, the aux on the negated lead outputs (2) 0.92 with
de_backoff at 21.1%, a deeper aux (3) 0.78, and the depth held over
temperature (10, built) 0.90. The row stays on ``signoff/pending``.

Gain expansion (unmet)
----------------------

The project's row gain_expansion holds the sweep's largest gain to within
3 dB of its flat small-signal gain. The built circuit expands by 3.3 dB at
ss_hot, 5.4 dB at ss_cold, 3.8 dB at tt and 6.5 dB at ff_cold (vpa 2.5 V),
from the sweeps of candidate 27 of the slow-corner table in
``doc/drive_budget.rst``. The class-AB main carries 3.1 mA in 1800 um of
common source, so its small-signal transconductance is a fraction of the
one it reaches under drive, and most at ss_cold, where its threshold is
highest. Attempts, each a ``sweep`` at ss_hot with psat at ff_cold (vpa
1.6 V) and at the crossed corner ff_hot_rc_low:

1. Main replica at 14 units (candidate 6): 4.1 dB, psat 15.4 and 10.7 dBm.
2. Main replica at 15 units with the auxiliary deeper (candidate 12):
   3.5 dB, psat 14.8 and 10.0 dBm.
3. Main replica at 18 units (candidate 7): 2.5 dB, psat 12.9 and 9.5 dBm.
4. Main replica at 24 units (candidate 8): 1.1 dB, psat 10.1 and 8.7 dBm,
   and 26.5 mA at tt.
5. An 800 um stage with the main at 18 units (candidate 5): 2.9 dB, with
   psat 13.75 dBm and de_backoff 20.7% at ss_hot.
6. The main at 15 units with the drivers on the tail-switch replica
   (candidate 19): 3.6 dB at ss_hot and 5.5 dB at ss_cold.
7. The main at 16 units with the swapped splitter (candidate 28): 2.5 dB at
   ss_hot, with de_backoff there down to 22.5% and psat to 13.9 dBm.

A denser main raises the small-signal gain at the fast corners more than
the auxiliary's share at psat, and psat is referred to that gain, so it
falls there. At ss_cold, where the expansion is largest, no candidate came
under 5 dB. This step added, each from the corner table of
``doc/drive_budget.rst`` (ss_hot, ss_cold, ff_cold):

8. The aux's depth held over temperature (candidates 4 and 10): 3.43,
   4.83 and 6.45 dB, the cold corners' aux deeper than before.
9. The main replica at 16 units (candidate 8): 2.50 dB at ss_hot and
   5.61 dB at ff_cold, with psat at ss_hot down to 13.9 dBm and the
   quiescent current at tt past its 24 mA budget.
10. The aux on the negated lead outputs (candidate 2): 5.33 dB at ff_cold
    but 7.10 dB at ss_cold.

The aux-off reference now reaches down to the flat-gain levels, and its
own expansion (gain_expansion_ref_db) reads 3.08, 3.08, 4.77 and 4.94 dB at tt, ss_hot, ss_cold and ff_cold, so most of the
expansion is the class-AB main's. The built circuit reads 3.69, 3.47, 4.94 and 5.91 dB at the same corners and 3.89 dB at ff_hot_vpa_high (``signoff run signoff/angdor.toml`` on commit 6972b58). The row
stays on ``signoff/pending``.

Auxiliary cost (unmet)
----------------------

The project's row aux_cost holds the amplifier's back-off efficiency within
1.5 points of the aux-off reference's at the same output power. Where the
reference reaches the back-off power only past its own 1 dB compression
(tt and ff_cold), the two are compared at that 1 dB point instead, since an
overdriven reference made the row pass by construction (aux_cost_basis 1).
The built circuit reads 2.11 points at ss_hot, 0.55 at ss_cold and 7.19 at ff_hot_vpa_high at back-off, and 0.56 at tt and 1.33 at ff_cold at the reference's 1 dB point (``signoff run signoff/angdor.toml`` on commit 6972b58). Earlier attempts (commits 2ae5f8d to
b3d63b5) took ss_hot from 3.56 to 1.51 points with the aux on the lag
outputs and the drivers on a replica of their tail switch, and a deeper aux
(2.2 points) or a splitter of 154 ohm and 0.71 pF (1.73 points) cost psat.
In this step the main node 0.1 and 0.2 pF lower (candidates 6 and 9 of
``doc/drive_budget.rst``) raised de_backoff at ss_hot by 0.7 and 0.9
points but the reference's by more, to 1.90 and 2.28 points, and the aux's
depth held over temperature (10, built) read 2.02. The row stays on
``signoff/pending``.

Combiner load ratio at the low MIM corner
-----------------------------------------

``combiner_ac`` reads a load ratio of 1.30 at ff_cold against 1.5 (1.64 to
1.93 at the other corners, whole CI run of commit 2ae5f8d). With the MIM
capacitors 11% low and the coils unchanged, the back-off load turns
inductive. Attempts, each with ``combiner_ac`` or the generator's own
network model:

1. The loss-corrected network with a real load at both points: ratio 1.86
   at tt, but 39.1% back-off efficiency (34.4% at ss_hot), commit 5777df8.
2. Ropt 120 to 200 ohm, k1 0.35 to 0.7, k2 0.75 to 0.9 and N 1 to 2 with
   real loads, in the generator's model: at best 39.9% at tt and 35.8% at
   the high MIM corner.
3. The aux node where back-off efficiency peaks (written): 44.1 to 45.0%
   at every corner, ratio 1.30 at ff_cold.

Holding the ratio at the low MIM corner costs about 5 points of back-off
passive efficiency at the high one. These figures are Re(Z) at the main
port. ``combiner_ac`` now reads \|Z\|\ :sup:`2`/Re(Z), the load the channel
sees, which gave 1.43 at tt and 1.45 at ff_cold on the network of commit
e4f4f9c. With the main node 0.12 pF lower, for equal and opposite load
angles (commit 7ff21f9), it reads 1.54, 1.63, 1.64 and 1.56 at tt, ss_hot, ss_cold and ff_cold (``.ci/run`` of commit 982e5dd). A main node 0.2 pF lower
reaches 1.55 at the low MIM corner in the generator's model, but costs AM-PM
at ff_cold (13 degrees, candidate 9 of ``doc/drive_budget.rst``). The row is
met at every corner and every crossing (1.51 to 1.66,
``doc/crossed_corners.rst``).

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

Unknown outputs after reset from the clock gate latch
-----------------------------------------------------

The first reset test on the synthesised netlist counted 59,049 unknown
outputs (``seq_reset``, logic in Icarus with the kit's Verilog models,
before commit e9a4071). All of them came from the 19,683 power-up states in
which the clock gate latch was unknown, released with en and clk both high.
All three outputs stayed unknown and ready never rose. The RTL gave none.

With clk stopped high through reset the latch never opened, so the gated
clock was unknown as the clears were lifted. The kit's flop model then turns
a flop unknown where D differs from Q, which is the synchroniser's first
stage (D is 1). The count took the unknown from bias_en one edge later and
kept it until en fell.

A latch cleared with the flops would be the usual cure, but Yosys with
read_slang maps such a latch to a plain latch whose enable is a gate of clk
and the clear (``sky130_fd_sc_hd__lpflow_inputisolatch_1`` here), not to
``sky130_fd_sc_hd__dlrtn_1``. The latch is now transparent while rst_n is low
as well as while clk is low, which maps to ``dlxtn`` with an and gate on its
enable. ``seq_reset`` then counts no unknown output in 236,196 releases a
view (commit e9a4071). The and gate toggles with clk in power-down and
raises powerdown_logic at 105 C from 0.222 uA to 0.452 uA at tt, and to
0.545 uA at ff_cold, against 1 uA (``signoff sim signoff/angdor.toml
powerdown``, tt on commits 5013725 and e9a4071, ff_cold on e9a4071). The
wake bench is unchanged at tt, with ready 811.8 ns after en and a bias error
of 0.0137% (``signoff sim signoff/angdor.toml wake --corner tt``, commit
e9a4071).

Model against the transistors at back-off
-----------------------------------------

The row model_agreement holds the model's output power within 0.5 dB of the
macro's at both back-off drives. Attempts 1 to 4, 8 and 11 were run with
``signoff sim signoff/angdor.toml model --corner C``.

1. The stage's transconductance at 900 MHz over its dc value, from an ac run
   at the main bias (0.86 with 39 degrees of lag at tt), scaled and turned
   every gate phasor (commit a240ba1). error_db was 0.20 dB at tt, 0.75 dB
   at ss_cold with the model 0.74 dB low, and 0.43 dB at ff_cold. At ss_hot
   the damped iteration of the drain swings did not settle and no figure
   was printed. With the iteration replaced by Newton steps, ss_hot read
   1.07 dB, the model 1.8 dB low at psat.
2. The branches and the stages were fitted from the drive chain under drive
   (``bench/model_chain.spice``, drains into tuned resistive loads), the
   stages' gate scale and turn as quadratics in the gate amplitude against
   the dc law with the measured drain swing. error_db was 0.27, 0.49, 0.35
   and 0.52 dB at tt, ss_hot, ss_cold and ff_cold, but the small-signal gain
   read 0.4 to 0.9 dB high and psat 0.5 to 0.9 dB low, so the back-off
   figure met only where two errors cancelled. With the drains swinging into
   the knee the scale absorbed the dc law's knee error.
3. As 2, with the levels whose drain dips below 0.3 V left out of the stage
   fit: 0.60 dB at ss_hot and 0.53 dB at ff_cold.
4. The stages fitted with their drains held at their dc level, where the dc
   law needs no knee, and the branches with the drains swinging, because the
   drain swing loads the gates (files of commit 6742bb9). psat now agrees
   within 0.2 dB and the small-signal gain within 0.33 dB at every corner.
   error_db is 0.06 dB at tt, 0.43 dB at ss_hot, 0.42 dB at ss_cold and
   0.64 dB at ff_cold, where the model reads low.

Attempt 4 stood until attempt 8. With the 1.40 pF splitter the CI run of
commit c596726 read 0.03, 0.41, 0.40 and 0.65 dB at tt, ss_hot, ss_cold and
ff_cold, +0.4 dB at the slow corners and -0.6 dB at ff_cold.

The macro was then run at both back-off drives with its gate and drain
phasors, the stages' drain currents (ammeters between stage and combiner)
and the drains' harmonics saved, and set beside the model's figures at the
same drives:

- The combiner without its stages, given the macro's own drain currents,
  gives the macro's drain and output voltages within 0.3% at ff_cold and
  ss_hot, so the network is right and a matrix taken with the aux conducting
  is not needed.
- At ss_hot both of the model's gates read 0.18 dB high (main 0.550 V
  against 0.538 V). The drain swing reaches back to the gates, and the
  branches were fitted in the chain, whose drains swing less than the
  macro's at the same source. Given the macro's own gates the model read
  0.11 dB high instead of 0.39 dB.
- At ff_cold the main's drain swings 2.48 V about 2.45 V, and its harmonics
  hold it near 0.2 V for about 80 degrees of the cycle (the 4th is 0.46 V).
  The stage's output capacitance is 5 pF there against 0.95 pF at vpa, and
  the matrix held it at 0.95 pF. Given the macro's gate and drain phasors,
  the model's main drain current read 3.5 dB low, and with the macro's own
  gates its output stayed 0.66 dB low.
- The dc law's subthreshold part gives the class-C aux at rest 2.5 to 4.6
  times its current in the held chain, and the aux's gate scale was held
  from its first level above 1 mA, so the small-signal gain read 0.08 to
  0.33 dB high.
- The law's fundamental in ``model::quasi_phasor`` had its phase reversed.
  It did not matter with the drains held (attempt 4) but mirrored the
  drain's phase in the fits of attempts 2 and 3. It is corrected.

Attempts 5, 6, 7, 9 and 10 were refits of the block runs of the hand runs
on commit 010a424 by a copy of the bench that reads its stored runs, and
attempt 12 one of the runs of commit 8ee517c with the three chain levels
added. Attempt 13 ran attempt 8's fits in a copy of the model with a fixed
admittance added. Each was compared with the macro's output at the same drives interpolated from a
0.5 dB sweep of the macro across the back-off drives (-9 to 0 dBm at ff_cold
and ss_hot, -8 to 1 dBm at tt and ss_cold). Attempts 8 and 11 are
``signoff sim`` runs on their commits. Figures are error_db at tt, ss_hot,
ss_cold and ff_cold, and the worst psat and small-signal gain differences.

5. The branches fitted with the drains held, and the drain's return to the
   gates, T, fitted from the loaded and held chains' gates at the same
   source: 0.57 dB at ff_cold (model 0.55 dB low at the macro's drive), psat
   -0.13 dB, small-signal gain +0.16 dB. Only ff_cold was run.
6. As 5, with each stage's output capacitance against its drain voltage:
   0.07, 0.16, 0.20 and 0.49 dB, psat within 0.07 dB, small-signal gain
   0.16 to 0.38 dB high.
7. As 6, with the aux's small levels (down to 1 uA) in the quadratic gate
   drive: small-signal gain within 0.03 dB at tt and ss_hot, but 0.12 and
   0.26 dB at back-off there, because one quadratic cannot follow the aux's
   scale from 0.19 at rest to 0.9 above 0.5 V. Not kept.
8. As 6, with the gate drive a table over the chain's levels, linear
   between them (commit 9636eff): 0.03, 0.21, 0.30 and 0.42 dB, psat within
   0.11 dB, small-signal gain within 0.06 dB.
9. As 8, with the knee seeing the drain through a soft floor fitted to the
   loaded chain's currents (0.08 to 0.24 V): 0.06, 0.20, 0.29 and 0.06 dB,
   but psat 0.19, 0.10, 0.20 and 0.27 dB high, because the floor keeps the
   current flowing where the model's sinusoidal drain goes below zero at
   psat too. Not kept.
10. As 8, with knee voltage, exponent and floor fitted to the loaded chain:
    0.12, 0.15, 0.03 and 0.73 dB (model high at ff_cold), with a knee of
    1.15 V and a floor of 0.86 V at ff_cold. The loaded chain's drains carry
    other harmonics than the macro's (2nd and 3rd against 4th), so a knee
    fitted there does not carry over. Not kept.
11. As 8, with the stage law fitted on every 0.1 V of drain below 1 V, where
    the main's drain dips at back-off (commit 8ee517c): 0.03, 0.19, 0.27 and
    0.40 dB, psat within 0.10 dB, small-signal gain within 0.08 dB. Kept.
12. As 11, with three more chain levels (-11, -6 and -2 dBm) and an 11-knot
    table: 0.23 dB at ss_cold and 0.39 dB at ff_cold, against 0.26 and
    0.41 dB for the same refit with eight levels, for about 1.8 minutes more
    of one core a corner. Not kept.
13. As 8, with a fixed 1.3 mS at -120 degrees on the aux's drain, what the
    loaded chain shows beyond the model while the aux turns on: the output
    at the macro's back-off drive rose by 0.11, 0.13 and 0.05 dB at tt,
    ss_cold and ff_cold and the small-signal gain by 0.14 to 0.26 dB, so it
    helps ff_cold and harms the slow corners. Not fitted further, and not
    run at ss_hot.

Attempt 11 meets the row at every corner in hand runs. Its remaining error
at ff_cold is the main's knee on a sinusoidal drain. A drain with its
harmonics, which needs the combiner's common-mode impedance at 2 and 4 times
900 MHz and the stages' capacitance there, is the next step if the margin
is needed. The ``.ci/run`` of commit 4c9f805 read 0.65 dB at ff_cold and
that of e4f4f9c 0.486 dB. Attempts 14 to 17, with the drain's 2nd to 4th
harmonics and the stages' admittance under drive, are in ``doc/model.rst``.
The ``.ci/run`` of commit 982e5dd read 0.14, 0.17, 0.09 and 0.004 dB at tt,
ss_hot, ss_cold and ff_cold, and the sign-off run of commit 6972b58 reads
0.06, 0.17, 0.02, 0.13 and 0.12 dB there and at ff_hot_vpa_high, which also meets the
project's 0.3 dB row model_margin.


Crossed corners with low resistors and capacitors
-------------------------------------------------

On the circuits of commit 58172f7 the sweep read psat 11.31 dBm and
de_backoff 18.46% at ff_hot_rc_low and psat 11.94 dBm at ss_hot_rc_low, and
the quiescent bench 26.56 mA at tt_rc_low (``signoff sim
crossed/crossed.toml BENCH --corner C --samples 0``). In the RC-CR splitter
the aux's drive over the main's follows the product of its resistor and
capacitor, and at 105 C and 1.62 V the drivers' headroom limits both gates.
Seven changes were tried on clones of 58172f7: splitter capacitors of
1.46 pF and 1.40 pF, three aux driver load units, driver pairs of 44, 36
and 32 units, and a vcas generator at 12 units. The 1.40 pF capacitors were
kept (psat 12.23 dBm at ss_hot_rc_low, 0.11 dB of gain at ss_hot). More or
less driver current lowered psat at ff_hot_rc_low, so the drivers'
headroom is the limit there, and 10% less driver current already missed the
gain row at ss_hot, so the quiescent current at tt_rc_low stayed above
25 mA. The specification holds the quiescent current at the typical corner
alone, where it is 23.8 mA.

With the splitter's outputs swapped (commit b3d63b5) psat is 13.9 dBm or
more at every crossing. On the circuit of commit 948805b it is 14.18 dBm or
more and de_backoff 21.7% or more, and the quiescent current at tt_rc_low
reads 27.98 mA, and 28.00 mA on the circuit of commit 6972b58
(``doc/crossed_corners.rst``).

Gain at the fast, hot crossings
-------------------------------

gain_backoff read 9.86 dB at ff_hot_rc_low and 10.10 dB at ff_hot_rc_high
against 10 dB on commit b3d63b5, because psat is highest there relative to
the small-signal gain and the back-off point sits far up the gain curve.
The slow-corner table tried the splitter at 100 and 127 ohm (8.88 and
9.43 dB), the main replica at 14 and 16 units (9.79 and 10.1 dB, the second
costing de_backoff at ss_hot) and 9.8 pF coupling capacitors (10.2 dB, with
the sweep's settling row missed). Holding the aux's depth over temperature
(candidate 10 of ``doc/drive_budget.rst``) makes the hot corners' aux
shallower, and on the circuit of commit 948805b the gain reads 10.11 and
10.48 dB, which meets the specification. The project's 11 dB margin was
missed there until the depth was made to fall with temperature for
ff_hot_vpa_high: the circuit of commit 6972b58 reads 11.04 dB at
ff_hot_rc_low and 11.17 dB at ff_hot_rc_high (``doc/crossed_corners.rst``).

Drive chain read before the aux bias settled
--------------------------------------------

With the model bench's runs read again 100 ns earlier, the drive chain's aux
current at ss_cold moved by 0.066 dB between 150 and 250 ns of drive (row
model_settled, at most 0.05 dB; hand run ``signoff sim signoff/angdor.toml
model --corner ss_cold`` on the files of commit 040fbcf with the chain
settled 150 ns). The class-C aux current follows vga, which rose by 0.7 mV
over those 100 ns. The chain now settles for 250 ns, and the ``.ci/run`` of
commit 4c9f805 reads 0.020 dB at ss_cold and 0.031 dB at ss_hot.

Gate plates of the drawn stage
------------------------------

The first redraw of the common-source gate wiring covered both contact bars
with metal-2 plates, 3.7 um tall above the row and 5.4 um below it, joined
by the outer bus. The lumped gate came to 3.81 ohm a half, against 4.37 ohm
with the 1.08 um straps now drawn, but the plates added 56 fF to vss and
11 fF to sp a half, where the straps add 22 fF and 4 fF. The drivers' load
resistors see that capacitance, so the drive at the common-source gates
fell. ``drive_ac`` at ss_hot, run from a copy of the bench outside the
repository that also prints the lumped stage's inner gate nodes, read
1.31 dB across the main gates with plates and 1.44 dB with straps, against
1.16 dB with the earlier 22.9 ohm wiring. The straps were kept. The channel
poly alone is 2.98 ohm at 90 fingers fed at both ends, so a gate near 3 ohm
would need shorter fingers.

Enable gates at the full bias supply
------------------------------------

The stress bench read only the stages, their cascodes and the driver input
pairs. Read on every nfet_01v8 and nfet_g5v0d10v5 of the macro at ff_cold
(vdd 1.98 V, vpa 2.5 V, the first 2 dB step past 3 dB compression), six
thin devices whose gate sat on an enable pin reached 1.984 to 1.987 V
against 1.98 V: the bias's enable inverter (xbias.xinn, 1.9865 V), both
drivers' inverters and tail switches, and the bias's replica of the tail
switch (``signoff sim signoff/angdor.toml stress --corner ff_cold`` on
commit 2c05508 with the bench reading every device). Such a gate holds
exactly vdd to vss. The tail switches' gate-drain capacitance couples the
carrier ripple of the tails onto the enable line, which the bench drives
through 100 ohm, and xoffc couples the ripple of vcas onto enb, which dipped
6.4 mV below vss. Any ripple then adds to the full vdd, so decoupling could
lower the excess but never remove it.

Each block's enable input now passes through a divider that puts the
enable gates 2% below vdd (39 mV at 1.98 V). The drivers' tail switches and
their replica in the bias see the same divided gate, so the replica still
tracks them. With 2.0 kohm over 100 kohm in every block (commit 27bb162) the
same bench read 1.9526 V on xdrva.xinn as the worst nfet_01v8 at ff_cold and
1.7868 V at tt, and quiescent at tt was unchanged at 23.76 mA.

Those dividers delayed the bias's enb by about 110 ps when en fell, and
the drivers' tail switches opened while vcas was still up. Both driver pairs
lose their current as en falls, so their drains rose 0.5 V and kicked the
stage gates on through the coupling capacitors while the cascodes still
conducted. The wake bench's vpa surge at en low read 23.1, 32.3, 36.4 and
18.8 mA at tt, ss_hot, ss_cold and ff_cold (``.ci/run`` of commit
e7f4390), against 14.0, 17.8, 16.1 and 17.6 mA before the dividers
(``wake`` on commit 2c05508). The bias's divider is now 1.0 kohm over
50 kohm and the drivers' 4 kohm over 200 kohm, so vcas falls first, and the
surge reads 12.4, 17.4, 15.1 and 17.3 mA at the same corners and 17.9 mA at
ff_hot_vpa_high (``.ci/run`` of commit e6ff8fa). A faster drivers' divider
(0.5 kohm over 25 kohm) had taken it to 55.6 mA at tt (``wake`` on a copy of
commit e7f4390). The worst nfet_01v8 at ff_cold now reads 1.946 V (sign-off
run of commit 6972b58).

Back-off efficiency at vpa 2.5 V on fast devices at 105 C and vdd 1.62 V
------------------------------------------------------------------------

At the crossing ff_hot_vpa_high (ff, low resistors and capacitors, vdd
1.62 V, vpa 2.5 V, 105 C) de_backoff read 19.42% against 20%, with psat at
17.32 dBm and the aux costing 7.44 points at back-off (``signoff sim
signoff/angdor.toml sweep --corner ff_hot_vpa_high`` on commit 2c05508).
At vdd 1.62 V the drivers clip, so psat at vpa 2.5 V is set by the drive and
the back-off drain swing lies well below vpa. With equal drive from the
splitter, low resistors and capacitors gave the aux 1.28 times the main's
gate swing at back-off, where it already carried 0.38 of the main's in-phase
current and pulled the main's load from 303 to 246 ohm.

Five changes were run at the five corners, each a sweep on a copy of commit
27bb162 (19.37% there), and a sixth on a copy of commit 8ad7121. The first
two changed the aux's depth at the fast, hot corners and were left out:

- A sink on vga that conducts only on fast devices at 105 C, 40 mV deeper
  there: 19.07%, because psat at vpa 2.5 V fell 0.66 dB with the aux's
  current at psat, and aux_share_sat at this corner fell from 0.94 to 0.79.
- A source into vga, 35 mV shallower there: 19.44%, with the aux's cost
  rising to 8.75 points and the expansion to 4.51 dB, and load_ratio at tt
  falling to 1.4999.

Depth moves the efficiency at a fixed power and psat in opposite
directions, so the drive was changed instead:

- Splitter resistors of 140 ohm (the aux at 0.9 of the main's drive):
  19.79%.
- 152 ohm (0.83): 20.03%, with psat at vpa 2.5 V down 0.2 dB.
- 152 ohm with 10 pF coupling capacitors and 1.4 kohm gate feeds in place of
  7 pF and 2 kohm: 20.55%. The larger coupling puts 89% of the driver swing
  on the stage gate instead of 85%, which raises the gates' ceiling where
  the drivers clip and restores psat at vpa 2.5 V to 17.30 dBm.

The last was kept at first and is now a failed attempt: it raised the
stretch row ampm, a listed miss, by more than a tenth, from 26.13 to 29.40
degrees at ff_cold (12.5%) and from 18.73 to 22.35 degrees at
ff_hot_vpa_high (19%). The figures before it are from a sweep at every corner
of the circuit with 127 ohm, 7 pF and 2 kohm and the present enable dividers
(a copy of commit 46fd96a), those with it from the ``.ci/run`` of commit
e6ff8fa. A sixth run, at 146 ohm with the same coupling, read 20.42% but
left aux_cost at ff_cold at 1.76 points against 1.5.

The attempts after it were sweeps at ff_cold and ff_hot_vpa_high on copies
of commit 46fd96a, with 10 pF and 1.4 kohm unless named; the lag is the
aux gate's behind the main's, from the two resistors of the RC-CR section
(lead side first):

- 140 ohm on both sides: 20.30%, ampm 28.19 degrees at ff_cold (7.9% up)
  but 20.95 at ff_hot_vpa_high (11.9% up), aux_cost at ff_cold 2.17.
- More lag than 90 degrees (127/152, 140/165, 115/152 and 127/165 ohm, 95
  to 98 degrees): ampm 30.8 to 32.7 degrees at ff_cold, de_backoff 19.06 to
  20.10%.
- Less lag (152/132, 165/124, 165/140 and 180/127 ohm, 80 to 86 degrees):
  de_backoff 20.66 to 21.31%, ampm 24.6 to 27.2 degrees at ff_cold and
  19.07 to 20.94 at ff_hot_vpa_high, but aux_cost at ff_cold up to 1.82
  points, or load_ratio there down to 1.455 and aux_share_sat up to 1.316
  at 80 degrees.
- The depth made to fall with temperature, by taking fewer units of its
  drop current from the mirror and more through rb: 9 to 18 mV shallower
  at ff_hot_vpa_high lowered ampm there by 0.8 to 1.6 degrees, and 11 mV
  deeper at ff_cold lowered the aux's cost there by 0.46 points and raised
  ampm by 0.8 degrees. With 152/132 and 165/140 ohm, run at every corner,
  load_ratio at tt fell to 1.484 and 1.482, because each degree of lag less
  lowers it by about 0.01.
- Four splitters near 88.5 degrees with 3 mirror units and rb at l 19
  (148/140, 151/143, 150/141 and 146/140 ohm): load_ratio 1.511 to 1.514
  at tt, ampm 28.57 to 28.82 degrees at ff_cold and aux_cost there 1.24 to
  1.50 points, which trade one for the other.
- 150/141 and 148/140 ohm with the coupling back at 7 pF and 2 kohm:
  de_backoff 20.16 and 20.11% and load_ratio at tt 1.502.

Kept: 150 ohm on the lead side and 141 ohm on the lag side (0.87 of the
main's drive, 88 degrees of lag), 10 pF and 1.4 kohm, and a depth of 146,
136 and 117 mV at ff_cold, tt and ff_hot_vpa_high (``bias_check`` in the
sign-off run of commit 6972b58). Against
the circuit before the 152 ohm change (sweeps of the copy of 46fd96a named
above, and ``signoff run signoff/angdor.toml`` of commit 6972b58):

.. list-table::
   :header-rows: 1

   * - Row, corner
     - 127 ohm, 7 pF
     - 152 ohm, 10 pF
     - Kept
   * - de_backoff, ff_hot_vpa_high
     - 19.37%
     - 20.55%
     - 20.62%
   * - ampm, ff_cold (at most 28.74 within a tenth)
     - 26.13
     - 29.40
     - 28.64
   * - ampm, ff_hot_vpa_high (at most 20.60)
     - 18.73
     - 22.35
     - 19.72
   * - ampm, tt
     - 13.50
     - 13.34
     - 12.84
   * - aux_cost, ff_cold
     - 3.16
     - 1.40
     - 1.33
   * - aux_cost, ss_hot
     - 2.33
     - 1.78
     - 2.11
   * - aux_share_sat, ss_hot
     - 0.895
     - 0.848
     - 0.903
   * - aux_share_sat, ss_cold
     - 0.987
     - 0.95
     - 0.939
   * - load_ratio, tt
     - 1.5005
     - 1.53
     - 1.511
   * - sweep_settled, ss_cold (dB)
     - 0.034
     - 0.046
     - 0.047

ampm at ff_cold holds 0.1 degree inside the tenth, and load_ratio at tt
0.011 above 1.5; the two trade through the lag. The aux's cost at ss_hot
lies between the two earlier circuits, within a tenth of its figure before
the 152 ohm change. driver_linear, the least current of a driver input
device at the psat drive over its quiescent current, reads 2.5e-7 to
2.5e-4 over the corners against 8.2e-8 to 4.6e-4 before: in both circuits
every input device is cut off for part of the cycle and these figures are
its leakage, which at ss_hot fell from 4.6e-4 to 2.5e-4. At the seven
hand-run crossings every miss of the present circuit but driver_linear's
leakage figures is better than on the circuit before, or within a tenth of
it, and gain_backoff at ff_hot_rc_low
now meets the project's 11 dB (11.04 dB, ``doc/crossed_corners.rst``).
