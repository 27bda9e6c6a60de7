Amplifier model
===============

``angdor_model`` (``model/angdor_model.sv``) is a real-number SystemVerilog
model of the macro for Icarus (``iverilog -g2012``). It follows the
behavioural Doherty model of the dissertation "Silicon-based RF/mm-wave power
amplifiers and transmitters for future energy-efficient and broadband
communication systems" (Section 3.1): two RF current sources, one for each
stage, feed the output network, and output power, stage loads and drain
efficiency follow from the currents. Here the network is the measured
impedance matrix of the combiner rather than a lossy quarter-wave line, and
each current source is the drawn stage's own clipped conduction current.
The model is static at the carrier. It works on the complex envelope and
takes one response for each envelope sample.

Blocks
------

One block a file, each a module that holds its parameters and a task with
its equations:

.. list-table::
   :header-rows: 1

   * - Module
     - File
     - Content
   * - angdor_wake
     - model/angdor_wake.sv
     - gate biases vgm and vga and the driver scale ``drive`` from bias_en and drv_en
   * - angdor_branch
     - model/angdor_branch.sv
     - splitter and driver of one branch: gain, phase and swing limit
   * - angdor_stage
     - model/angdor_stage.sv
     - one stage side: drain current law, output capacitance, the drain's return to the gate and
       the gate-drive table, taken over an RF cycle to its fundamental and mean
   * - angdor_combiner
     - model/angdor_combiner.sv
     - port voltages and output voltage from the two differential drain currents
   * - angdor_model
     - model/angdor_model.sv
     - the blocks wired, the drain-swing iteration and the outputs

.. list-table:: Ports of angdor_model
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - bias_en, drv_en
     - input logic
     - the macro's enables
   * - vpa
     - input real
     - PA supply (V)
   * - source_re, source_im
     - input real
     - differential open-circuit voltage phasor of the 50 ohm source (V)
   * - out_re, out_im
     - output real
     - output voltage phasor across 50 ohm (V)
   * - pout_w
     - output real
     - output power (W)
   * - supply_a
     - output real
     - vpa current of both stages (A)

The outputs follow every change of the source, of vpa and of the wake-up
state. The task ``respond`` gives the same result for one source phasor at
the present bias, and the testbench ``bench/model_tb.sv`` calls it directly
for static sweeps.

Equations
---------

Phasors are peak values, x(t) = Re{X exp(jwt)}, and every voltage and
current at a port is differential.

*Branch.* For a source phasor S the gate phasor of a branch with its stage's
drain held is
G = drive x R(a |S|) x exp(j(split_deg + driver_deg + clip_deg c) + j arg S),
with a = split_gain x driver_gain, the limiter
R(x) = x / (1 + (x / swing_v)^(2p))^(1/(2p)) (smoothness p) and its
compression c = 1 - R(a |S|) / (a |S|).

*Stage.* One side's drain current is
i(vgs, vds) = c / (1 + (c / imax)^s)^(1/s) x tanh(vds / vk) x (1 + lambda vds),
with c = gain x u^n and the soft overdrive u = m ln(1 + exp((vgs - vt) / m)).
The knee vk = knee_v (c / imax)^knee_exponent narrows as the current falls.

The drain swing reaches back to the gate through the stage and the driver's
output, so the stage sees G' = G + T D, where D is the port's drain phasor and
T = (tr0 + tr1 A + tr2 A^2) + j (ti0 + ti1 A + ti2 A^2), with A = |G| held
between the smallest and largest gate amplitude of its fit.

Over one cycle the gate of a side is vg + Re{H G' exp(jt)} / 2 and its drain
v = Vdc + Re{D exp(jt)} / 2, where vg is vgm or vga and Vdc = vpa less the
coil's dc drop. H scales and turns the gate drive by what the drawn stage's
gate wiring and cascode node do at 900 MHz, and by what the law's
subthreshold part misses of the class-C aux at rest: H = h exp(j d), with h
and d taken from a table of eight gate amplitudes, linear in the amplitude
of G' between them and held beyond its ends. Main and aux have their own T
and H.

The side's output capacitance is
C(v) = C_s (1 + v / v_j)^(-m) + C_t / (1 + exp((v - v_e) / w)): the cascode's
junctions, and the internal node between the two devices, which joins the
drain once the cascode leaves saturation near v_e. The combiner's matrix holds
C(Vdc), so the side's current also carries (C(v) - C(Vdc)) dv/dt. It matters
where the main's drain dips below 0.6 V, as at back-off at ff_cold, where
C is five times its value at vpa.

The fundamental I1 and the mean I0 of the side's current come from 32 points
of the cycle. The other side is the same waveform half a cycle later, so the
port current is -I1 and the stage draws 2 I0 from vpa.

*Combiner.* D_main = Zmm I_main + Zma I_aux, D_aux = Zam I_main + Zaa I_aux,
Vout = Zom I_main + Zoa I_aux, from the impedance matrix at 900 MHz with the
output in 50 ohm. Coil loss is in the matrix.

*Drain swings.* The stage currents depend on the drain phasors through the
knee, the output capacitance and the drain's return to the gate, and the
drains' dc level on the mean currents through the coils' resistance. The four parts of the drain phasors and the two mean currents
are solved together by Newton steps on a numerical Jacobian, each step
halved while it does not lower the residual, starting from the last
response's solution. A response that does not settle within 50 steps is
solved again from rest with the drive raised in 16 steps. One that still
does not settle to 0.1 uV is reported and fails the bench.

*Outputs.* pout = |Vout|^2 / 100 ohm, AM-PM is arg Vout - arg S, and
drain efficiency is pout / (vpa (2 I0_main + 2 I0_aux)).

*Wake-up.* ``angdor_wake`` holds the gate biases at zero while bias_en is
low and lets each settle to its own value with a first-order time constant
after its own delay. ``drive`` rises with TAU_DRV_NS once both enables are
high. The stages take their bias from vgm and vga and the branches scale
their gate amplitude by ``drive``, so the output before ready follows the
bias.

Parameters and their fit
------------------------

The command bench ``model`` (``meas/model_bench.tcl``) fits every parameter
at each corner from block decks run through the corner's header and netlist,
the drawn stage included. ``meas/model_fit.tcl`` holds the fits, tested by
``tests/model_fit.test``.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Deck
     - Fit
   * - STAGE_VT_V, STAGE_SLOPE_V, STAGE_EXPONENT, STAGE_GAIN, STAGE_IMAX_A,
       STAGE_SHARPNESS, STAGE_KNEE_V, STAGE_KNEE_EXPONENT, STAGE_LAMBDA
     - bench/model_stage.spice: one side's dc current, vgs 0 to 1.8 V, vds 0
       to 5.4 V, vcas from the bias block
     - downhill simplex on errors relative to the current plus 1 mA, vgs
       from 0.3 V in 0.1 V steps, vds in 0.1 V steps below 1 V and 0.2 V steps
       up to 2 vpa + 0.4 V
   * - Z_*, MAIN_DC_OHM, AUX_DC_OHM
     - bench/model_combiner.spice: test currents into each port, both stages
       at their quiescent point
     - read directly
   * - MAIN_CAP_*, AUX_CAP_* (C_s, v_j, m, C_t, v_e, w)
     - bench/model_combiner.spice again: a copy of each stage, gates on its
       bias, drains driven in antiphase at 900 MHz from 0 to 5.4 V in 0.1 V
       steps
     - downhill simplex on the relative error of C(v); the same copies at vpa
       give the output admittance that the matrix holds, which the chains'
       channel current leaves out
   * - MAIN_SPLIT_GAIN, MAIN_SPLIT_DEG, AUX_SPLIT_GAIN, AUX_SPLIT_DEG
     - bench/model_drive.spice: ac on the macro, splitter outputs over the
       source voltage
     - read directly
   * - MAIN_DRIVER_GAIN, MAIN_DRIVER_DEG, MAIN_SWING_V, MAIN_SMOOTHNESS,
       MAIN_CLIP_DEG and the same for AUX
     - bench/model_chain.spice: splitter, drivers and stages from the 50 ohm
       source at eight levels (-26 to 14 dBm), read after 250 ns, each drain
       side held at its dc level by 1 nF
     - the gain and phase at the smallest level over the splitter's, the
       limiter R fitted to the gate amplitudes with that gain held, and the
       turn at full compression by least squares against the phase at the
       smallest level
   * - MAIN_FEEDBACK_*, AUX_FEEDBACK_* (T and its amplitude range)
     - bench/model_chain.spice at the same levels with each drain side into a
       tank tuned with the stage's own capacitance and a resistor near its
       load in the macro (main 90 ohm, aux 60 ohm)
     - the gate phasor's change from the held run at the same source against
       the drain phasor, T by least squares with each level weighted by its
       held gate amplitude
   * - MAIN_RF_*, AUX_RF_* (table of amplitudes, scales and turns)
     - the held runs of bench/model_chain.spice
     - at each level, the scale of the gate amplitude for which the dc law
       gives the measured fundamental of the channel current, and the turn of
       that current against the law's; a level below 1 uA is left out, and a
       table of fewer than eight levels repeats its last
   * - VGM_V, VGA_V, DELAY_NS, DELAY_GA_NS, TAU_GM_NS, TAU_GA_NS, TAU_DRV_NS
     - bench/model_wake.spice: the macro with no RF, bias_en at 50 ns and
       drv_en at 1050 ns
     - mean gate level before drv_en, and a first-order rise through its 50%
       point and the time it stays within 2%; the driver from its input pair
       current

The drive chain repeats the macro's wiring of the splitter, drivers and
stages, so the bench fails when its gate gain at the smallest level differs
from the macro's ac gain by more than 0.5 dB (``model.chain_match_db``).
Every macro and chain run is also read again 100 ns earlier, and
``model.settle_db`` gives the largest change of output power, gate amplitude
or stage current (above 1 mA) in dB, held to 0.05 dB by the project's row
model_settled. The chain needs 250 ns, because the class-C aux current
follows vga, which moves by 0.7 mV between 150 and 250 ns of drive at
ss_cold (0.066 dB of aux current at 150 ns).

The main gate overshoots by about 7% before it settles, so TAU_GM_NS is set
by the 2% point rather than the rise, to keep the time to settle right.

The defaults of ``angdor_model`` and ``angdor_wake`` are the tt fit of the
hand run ``signoff sim signoff/angdor.toml model --corner tt`` on commit
8ee517c. The stage law's relative rms error was 3.5%, and the output
capacitance's 0.9% (main) and 1.9% (aux).

.. list-table:: Fitted parameters at tt
   :header-rows: 1

   * - Parameter
     - Value
   * - VGM_V, VGA_V
     - 0.641 V, 0.519 V
   * - DELAY_NS, DELAY_GA_NS
     - 92.2 ns, 63.9 ns
   * - TAU_GM_NS, TAU_GA_NS, TAU_DRV_NS
     - 52.1 ns, 56.1 ns, 0.075 ns
   * - MAIN_SPLIT_GAIN, MAIN_SPLIT_DEG
     - 0.485, -48.4 deg
   * - AUX_SPLIT_GAIN, AUX_SPLIT_DEG
     - 0.385, -138.6 deg
   * - MAIN_DRIVER_GAIN, MAIN_DRIVER_DEG, MAIN_SWING_V, MAIN_SMOOTHNESS, MAIN_CLIP_DEG
     - 3.06, -29.9 deg, 1.44 V, 1.20, 6.1 deg
   * - AUX_DRIVER_GAIN, AUX_DRIVER_DEG, AUX_SWING_V, AUX_SMOOTHNESS, AUX_CLIP_DEG
     - 3.67, -30.7 deg, 1.41 V, 1.13, 2.8 deg
   * - STAGE_VT_V, STAGE_SLOPE_V, STAGE_EXPONENT, STAGE_GAIN
     - 0.565 V, 0.107 V, 3.17, 1.13
   * - STAGE_IMAX_A, STAGE_SHARPNESS, STAGE_KNEE_V, STAGE_KNEE_EXPONENT, STAGE_LAMBDA
     - 90.4 mA, 1.24, 0.389 V, 0.343, 0.057 /V
   * - MAIN_CAP_* (C_s, v_j, m, C_t, v_e, w)
     - 1.60 pF, 0.111 V, 0.151, 3.76 pF, 0.664 V, 0.084 V
   * - AUX_CAP_*
     - 1.95 pF, 0.011 V, 0.082, 3.58 pF, 0.667 V, 0.081 V
   * - MAIN_FEEDBACK_RE_0, _1, _2 and MAIN_FEEDBACK_IM_0, _1, _2, over 0.047 to 1.39 V
     - -0.0021, 0.0141 /V, -0.0046 /V2 and 0.0048, 0.0069 /V, -0.0025 /V2
   * - AUX_FEEDBACK_RE_0, _1, _2 and AUX_FEEDBACK_IM_0, _1, _2, over 0.045 to 1.35 V
     - 0.0018, -0.0079 /V, 0.0090 /V2 and 0.0056, 0.0076 /V, -0.0049 /V2
   * - MAIN_RF_AMPLITUDE_0 to _7
     - 0.047, 0.187, 0.368, 0.563, 0.817, 1.097, 1.296, 1.394 V
   * - MAIN_RF_GAIN_0 to _7
     - 0.932, 0.925, 0.925, 0.917, 0.918, 0.941, 0.970, 1.013
   * - MAIN_RF_DEG_0 to _7
     - -39.6, -34.8, -28.1, -24.6, -23.2, -23.0, -23.3, -23.6 deg
   * - AUX_RF_AMPLITUDE_0 to _7
     - 0.045, 0.176, 0.342, 0.524, 0.773, 1.061, 1.258, 1.348 V
   * - AUX_RF_GAIN_0 to _7
     - 0.251, 0.515, 0.815, 0.890, 0.903, 0.903, 0.932, 0.984
   * - AUX_RF_DEG_0 to _7
     - -127.6, -103.6, -63.1, -39.5, -29.3, -27.1, -28.5, -29.9 deg
   * - Z_MAIN_MAIN, Z_MAIN_AUX = Z_AUX_MAIN, Z_AUX_AUX
     - 292.0 - j1.8, 62.1 - j103.5, 36.4 - j24.0 ohm
   * - Z_OUT_MAIN, Z_OUT_AUX
     - 29.6 - j79.6, 22.1 - j21.3 ohm
   * - MAIN_DC_OHM, AUX_DC_OHM
     - 4.17 ohm, 2.34 ohm

The aux's scale at its smallest levels, a quarter to a half, is what the dc
law's subthreshold part needs to give the class-C stage's measured current
at rest. It sets the small-signal gain, which read up to 0.33 dB high while
the scale was held from the first level that carried 1 mA.

Agreement with the transistors
------------------------------

The bench also drives the macro (``bench/model_macro.spice``, the drive and
settling of ``bench/sweep.spice``: 150 ns, then a 100 ns window) at -38 dBm,
around the model's own back-off and saturation drives, and at more levels
until saturation and the back-off output each lie within a 2 dB step. From
these it takes the transistors' psat and back-off drive as the sweep bench
does, runs the macro once more at the transistors' back-off drive and at the
model's, and prints ``model.error_db``, the larger of the two differences of
output power. The row model_agreement holds it to 0.5 dB. The macro runs at
each corner's own vpa, so psat here is not the psat row's figure at 1.6 V.

.. list-table:: ``signoff sim signoff/angdor.toml model --corner C`` on commit 8ee517c
   :header-rows: 1

   * - Corner
     - error_db
     - psat, model and macro
     - small-signal gain, model and macro
     - model de at back-off
     - qam_de_pct
     - chain_match_db, settle_db
   * - tt
     - 0.03 dB
     - 16.57, 16.58 dBm
     - 9.37, 9.41 dB
     - 31.0%
     - 31.3%
     - 0.13, 0.007 dB
   * - ss_hot
     - 0.19 dB
     - 14.31, 14.21 dBm
     - 5.29, 5.33 dB
     - 24.6%
     - 26.1%
     - 0.15, 0.026 dB
   * - ss_cold
     - 0.27 dB
     - 15.83, 15.76 dBm
     - 6.01, 6.00 dB
     - 28.6%
     - 30.7%
     - 0.12, 0.025 dB
   * - ff_cold
     - 0.40 dB
     - 19.61, 19.69 dBm
     - 14.66, 14.74 dB
     - 33.1%
     - 32.4%
     - 0.03, 0.002 dB

The model meets the row at every corner, psat within 0.1 dB and the
small-signal gain within 0.08 dB. At back-off it reads 0.2 to 0.3 dB high
at the slow corners and 0.4 dB low at ff_cold. There the main's drain swings
2.5 V about 2.45 V, and its harmonics (the 4th is 0.46 V) hold it near
0.2 V for about 80 degrees of the cycle. The model's drain is a sinusoid
that reaches 0 V, so the law's knee takes more of the main's current than
the stage loses. Before the changes of ``doc/failures.rst`` (attempts 5 to
11) the CI run of commit 4c9f805 read 0.03, 0.41, 0.40 and 0.65 dB.

The four runs above took 7.8, 7.2, 7.8 and 8.7 minutes of one core (user
and system time of ``signoff sim``, two at a time, with other jobs on the
machine). The bench of commit 010a424, run on the same machine that day,
took 9.4, 9.9, 8.8 and 10.9 minutes at tt, ss_hot, ss_cold and ff_cold. The
drive chain's two runs take about 60% of it, the stage's dc sweep 10% and
the model itself under 1 minute.

QAM drive
---------

The testbench draws 2000 64-QAM symbols from a fixed seed (20240611), shapes
them with a root-raised-cosine filter (roll-off 0.35, eight samples a
symbol, so 80 MS/s at 10 MSym/s), and clips the envelope magnitude at the
level that leaves a measured PAPR of 5.8 dB (``model.qam_papr_db``). It
builds the model's static response on 257 drive amplitudes, scales the
drive until the average output is 5.8 dB below the model's psat, and prints
the average drain efficiency as ``model.qam_de_pct`` (stretch row qam_de).

Records
-------

``make model-amam`` and ``make model-acpr`` (``mk/model.mk``) use the model
that the bench fitted at MODEL_CORNER (tt by default), running the bench
first when its run folder holds none. Both were run at tt with MODEL_DIR
pointed at the folder of the hand run at tt on commit 8ee517c.

.. list-table:: ``make model-amam``, tt, 0.1 dB steps from -38 to 20 dBm
   :header-rows: 1

   * - Figure
     - Value
   * - psat, and its drive
     - 16.57 dBm, 10.20 dBm
   * - small-signal gain, peak gain
     - 9.38 dB, 13.85 dB
   * - gain at back-off
     - 13.66 dB
   * - drain efficiency at psat and at back-off
     - 40.4%, 31.0%
   * - AM-PM from 10 dB back-off to psat
     - 9.3 deg

The macro's own phase moves by 7.1 deg over the same span (the macro runs
of that hand run, and a 0.5 dB sweep from -8 to 1 dBm by a copy of
``bench/model_macro.spice`` with ammeters at the stage drains). The model's phase lies 3.6 deg above the macro's at -8 dBm, where the
aux starts to conduct.

.. list-table:: ``make model-acpr``, tt, 20000 symbols, 159808 samples
   :header-rows: 1

   * - Figure
     - Value
   * - average output, average available input
     - 10.77 dBm, -2.15 dBm
   * - average drain efficiency
     - 31.3%
   * - ACPR at the output, lower and upper (10 MHz channels 15 MHz apart)
     - -31.8 dBc, -31.8 dBc
   * - ACPR of the clipped input, lower and upper
     - -59.2 dBc, -59.1 dBc

The spectrum is a Welch average of 1024-point Hann windows with half
overlap. The input's own regrowth comes from the clipping that sets the
PAPR.

Planted fault
-------------

``tests/faults/combiner_tm2_coupling.patch`` writes TM2's two coupling lines
with TM1's coupling (0.461 in place of 0.784) in ``design/combiner.tcl`` and
in the regenerated ``circuit/combiner.spice``, so ``make test-combiner``
still passes. Its [[fault]] entry expects the row combiner_eff_peak to fail.
On a patched copy at tt, ``combiner_ac`` read 47.8% peak and 40.1% back-off
passive efficiency, against 58% and 43% minimum (commit a240ba1 with the
patch). The model bench on a patched copy of commit 6742bb9 at tt moved
these figures, against the same hand run unpatched. The bench has not been
run on a patched copy since the model changed in commit 9636eff.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unpatched
     - Patched
   * - model psat
     - 16.45 dBm
     - 13.23 dBm
   * - macro psat
     - 16.56 dBm
     - 12.81 dBm
   * - model small-signal gain
     - 9.79 dB
     - 6.99 dB
   * - model de at back-off
     - 31.3%
     - 17.0%
   * - qam_de_pct
     - 31.2%
     - 18.7%
   * - error_db
     - 0.06 dB
     - 0.69 dB (model_agreement fails at tt)

Both the model and the transistors read the same wrong coupling, so most of
the fault shows in both. The model's agreement still fails at tt, because
the wrong coupling moves the back-off point into a region where the model
reads 0.7 dB high. The fault's entry is aimed at combiner_ac, which runs in
seconds, because a fault reruns its row at every corner and model_agreement
is unmet at ff_cold already.
