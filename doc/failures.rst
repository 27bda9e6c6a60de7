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
state is itself stable and the reference stayed at 0.24 uA. The start-up
device now pulls the pmos gate to vss instead.

Bias reference in strong inversion
----------------------------------

With its nfets in strong inversion the constant-gm reference fell to 0.6 of
its tt value at ss_cold, which took the main stage's quiescent current down
to 1.5 mA. The core nfets are now w/l = 40 near weak inversion, which holds
ss_cold at 0.7 of tt.

Gain expansion of the class-AB main stage
-----------------------------------------

At a main quiescent current of 2.4 mA the small-signal gain was -1.6 dB and
the gain rose by 5 dB before compressing (``sweep``, tt, bench bias of
0.665 V), so 3 dB compression from the small-signal gain lay far beyond the
point where the gain had peaked. Raising the main gate bias to 0.72 V
(4.9 mA) gave a small-signal gain of 2.8 dB with 0.9 dB of expansion.
