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
takes one response for each envelope sample. Each drain carries its 2nd to
4th harmonics as well as the fundamental, because at back-off they decide
how far the main's drain dips into the knee.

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
     - splitter and driver of one branch: gain and phase against the source amplitude
   * - angdor_stage
     - model/angdor_stage.sv
     - one stage side: drain current law, output capacitance, the drain's return to the gate, the
       gate-drive table and the output admittance under drive, taken over an RF cycle to its
       fundamental, harmonics and mean
   * - angdor_combiner
     - model/angdor_combiner.sv
     - port voltages and output voltage from the two differential drain currents, and the side
       voltages of harmonics 2 to 4 from the side currents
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

Phasors are peak values, x(t) = Re{X exp(jwt)}. At the fundamental every
voltage and current at a port is differential, and a side carries half of
the port's voltage.

*Branch.* For a source phasor S the gate phasor of a branch with its stage's
drain held is G = drive x g(abs(S)) abs(S) exp(j(arg S + phi(abs(S)))). The gain g and
phase phi are the held drive chain's gate over its source at its eight
levels, linear in abs(S) between them. Below the first level g is held, and
above the last the gate amplitude is held, since the driver clips there.

*Stage.* One side's drain current is
i(vgs, vds) = c / (1 + (c / imax)^s)^(1/s) x tanh(vds / vk) x (1 + lambda vds),
with c = gain x u^n and the soft overdrive u = m ln(1 + exp((vgs - vt) / m)).
The knee vk = knee_v (c / imax)^knee_exponent narrows as the current falls.

The drain swing reaches back to the gate through the stage and the driver's
output, so the stage sees G' = G + T D, where D is the port's drain phasor and
T = (tr0 + tr1 A + tr2 A^2) + j (ti0 + ti1 A + ti2 A^2), with A = abs(G) held
between the smallest and largest gate amplitude of its fit.

Over one cycle the gate of a side is vg + Re{H G' exp(jt)} / 2 and its drain

    v = Vdc + Re{D exp(jt)} / 2 + Re{V2 exp(2jt)} + Re{V3 exp(3jt)} + Re{V4 exp(4jt)},

where vg is vgm or vga, Vdc = vpa less the coil's dc drop and Vk the side's
harmonic voltages. H scales and turns the gate drive by what the drawn
stage's gate wiring and cascode node do at 900 MHz, and by what the law's
subthreshold part misses of the class-C aux at rest: H = h exp(j d), with h
and d taken from a table of eight gate amplitudes, linear in abs(G') between
them and held beyond its ends. Main and aux have their own T and H.

The side's output capacitance is
C(v) = C_s (1 + v / v_j)^(-m) + C_t / (1 + exp((v - v_e) / w)): the cascode's
junctions, and the internal node between the two devices, which joins the
drain once the cascode leaves saturation near v_e. The combiner's matrices
hold C(Vdc), so the side's current also carries (C(v) - C(Vdc)) dv/dt, with
dv/dt taken from the fundamental and the harmonics.

The fundamental I1, the harmonics I2 to I4 and the mean I0 of the side's
current come from 32 points of the cycle. To I1 is added Y D / 2, the
output admittance under drive beyond its value at rest:
Y = (g1 + g2 A') A' + j (b1 + b2 A') A', with A' = abs(G') held at the largest
gate amplitude of its fit. It is zero at rest, where the matrices already
hold the stage's admittance. The other side is the same waveform half a
cycle later, so its odd harmonics are in antiphase and its even harmonics
in phase, the port current is -I1 and the stage draws 2 I0 from vpa.

*Combiner.* D_main = Zmm I_main + Zma I_aux, D_aux = Zam I_main + Zaa I_aux,
Vout = Zom I_main + Zoa I_aux, from the impedance matrix at 900 MHz with the
output in 50 ohm. For harmonic k, V_k,main = Zk_mm J_main + Zk_ma J_aux and
V_k,aux = Zk_am J_main + Zk_aa J_aux, where J = -I_k of that stage's side and
Zk is the voltage on one side per ampere into each side of a port, in
antiphase for k = 3 and in phase for k = 2 and 4, which return through the
centre taps. Coil loss is in the matrices.

*Drain swings.* The stage currents depend on the drain voltages through the
knee, the output capacitance, the admittance under drive and the drain's
return to the gate, and the drains' dc level on the mean currents through
the coils' resistance. The four parts of the drain phasors, the two mean
currents and the twelve parts of the harmonic voltages are solved together
by Newton steps on a numerical Jacobian, each step halved while it does not
lower the residual, starting from the last response's solution. The
Jacobian is kept from step to step and from one response to the next, and
built again only when a full step fails to halve the residual. A response
that does not settle within 50 steps is solved again from rest with the
drive raised in 16 steps. One that still does not settle to 0.1 uV is
reported and fails the bench.

*Outputs.* pout = abs(Vout)^2 / 100 ohm, AM-PM is arg Vout - arg S, and
drain efficiency is pout / (vpa (2 I0_main + 2 I0_aux)).

*Wake-up.* ``angdor_wake`` holds the gate biases at zero while bias_en is
low and lets each settle to its own value with a first-order time constant
after its own delay, sampled every STEP_NS (1 ns). ``drive`` rises with
TAU_DRV_NS once both enables are high. The stages take their bias from vgm
and vga and the branches scale their gate amplitude by ``drive``, so the
output before ready follows the bias. The testbench ``bench/model_tb.sv``
samples the wake-up every 25 ns, because its sweeps read only the settled
bias and the drains are solved again at every sample.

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
     - bench/model_stage.spice: one side's dc current, vgs 0.3 to 1.8 V in
       0.1 V steps, vds 0 to 5.4 V in 0.1 V steps, vcas from the bias block
     - downhill simplex on errors relative to the current plus 1 mA, vds in
       0.1 V steps below 1 V and 0.2 V steps up to 2 vpa + 0.4 V
   * - Z_*, MAIN_DC_OHM, AUX_DC_OHM
     - bench/model_combiner.spice: test currents into each port, both stages
       at their quiescent point
     - read directly
   * - Z2_*, Z3_*, Z4_*
     - bench/model_combiner.spice again: test currents into both sides of a
       port at 1.8, 2.7 and 3.6 GHz, in antiphase for the 3rd harmonic and in
       phase for the 2nd and 4th
     - read directly
   * - MAIN_CAP_*, AUX_CAP_* (C_s, v_j, m, C_t, v_e, w)
     - bench/model_combiner.spice again: a copy of each stage, gates on its
       bias, drains driven in antiphase at 900 MHz from 0 to 5.4 V in 0.1 V
       steps
     - downhill simplex on the relative error of C(v); the same copies at vpa
       give the output admittance that the matrix holds, which the chains'
       channel current leaves out
   * - MAIN_BRANCH_*, AUX_BRANCH_* (source amplitudes, gains, phases)
     - bench/model_chain.spice: splitter, drivers and stages from the 50 ohm
       source at eight levels (-26, -14, -8, -4, 0, 4, 8 and 14 dBm), read
       after 250 ns at a 20 ps step, each drain side held at its dc level by
       1 nF
     - each level's gate over its source, phases unwrapped
   * - MAIN_FEEDBACK_*, AUX_FEEDBACK_* (T and its amplitude range)
     - bench/model_chain.spice at six of the levels (-26, -8, -4, 0, 8 and
       14 dBm) with each drain side into a tank tuned with the stage's own
       capacitance and a resistor near its load in the macro (main 90 ohm,
       aux 60 ohm)
     - the gate phasor's change from the held run at the same source against
       the drain phasor, T by least squares with each level weighted by its
       held gate amplitude
   * - MAIN_RF_*, AUX_RF_* (table of amplitudes, scales and turns)
     - the held runs of bench/model_chain.spice
     - at each level, the scale of the gate amplitude for which the dc law
       gives the measured fundamental of the channel current, and the turn of
       that current against the law's; a level below 1 uA is left out, and a
       table of fewer than eight levels repeats its last
   * - MAIN_ADMITTANCE_*, AUX_ADMITTANCE_* (g1, g2, b1, b2 and the top of the
       amplitude range)
     - the loaded runs of bench/model_chain.spice, with the drain's 2nd to
       4th harmonics read from each side's waveform
     - the measured channel current less the model's (law, table, harmonics
       and capacitance at the measured gate and drain), against the drain's
       fundamental, by least squares with each level weighted by its
       current; a level below 1 mA is left out
   * - VGM_V, VGA_V, DELAY_NS, DELAY_GA_NS, TAU_GM_NS, TAU_GA_NS, TAU_DRV_NS
     - bench/model_wake.spice: the macro with no RF, bias_en at 50 ns and
       drv_en at 1050 ns
     - mean gate level before drv_en, and a first-order rise through its 50%
       point and the time it stays within 2%; the driver from its input pair
       current

The drive chain repeats the macro's wiring of the splitter, drivers and
stages, so the bench fails when its gate gain at the smallest level differs
from the macro's ac gain (``bench/model_drive.spice``) by more than 0.5 dB
(``model.chain_match_db``). Every macro and chain run is also read again
100 ns earlier, and ``model.settle_db`` gives the largest change of output
power, gate amplitude or stage current (above 1 mA) in dB, held to 0.05 dB by
the project's row model_settled. The chain needs 250 ns, because the
class-C aux current follows vga, which moves by 0.7 mV between 150 and
250 ns of drive at ss_cold (0.066 dB of aux current at 150 ns).

The main gate overshoots by about 7% before it settles, so TAU_GM_NS is set
by the 2% point rather than the rise, to keep the time to settle right.

The admittance under drive is what the loaded chain's stages draw beyond
the model once they conduct. The aux shows it from -8 dBm up at tt, ss_hot
and ff_cold, between -(0.4 + 1.0j) and -(0.9 + 1.3j) mS a side, while its
drain swings by tens of millivolts at -8 dBm, so it is not a knee effect. The stage copies of the combiner
deck read the aux's admittance at rest within 0.01 mS of the one with its
gates on the drivers (an ac run of the macro at rest with the test currents
at its drain nodes, tt, outside the bench), so it is not the gate
termination either.

The defaults of ``angdor_model`` and ``angdor_wake`` are the tt fit of the
hand run ``signoff sim signoff/angdor.toml model --corner tt`` on commit
4afb040. The stage law's relative rms error was 3.5%, and the output
capacitance's 0.7% (main) and 2.2% (aux).

.. list-table:: Fitted parameters at tt
   :header-rows: 1

   * - Parameter
     - Value
   * - VGM_V, VGA_V
     - 0.650 V, 0.519 V
   * - DELAY_NS, DELAY_GA_NS
     - 90.1 ns, 67.8 ns
   * - TAU_GM_NS, TAU_GA_NS, TAU_DRV_NS
     - 58.1 ns, 51.9 ns, 0.85 ns
   * - MAIN_BRANCH_SOURCE_V_0 to _7 (the same for AUX)
     - 0.0317, 0.126, 0.251, 0.399, 0.632, 1.002, 1.588, 3.167 V
   * - MAIN_BRANCH_GAIN_0 to _7
     - 1.358, 1.356, 1.344, 1.307, 1.212, 1.045, 0.804, 0.440
   * - MAIN_BRANCH_DEG_0 to _7
     - 3.8, 3.9, 4.0, 4.1, 4.3, 4.5, 6.0, 8.9 deg
   * - AUX_BRANCH_GAIN_0 to _7
     - 1.475, 1.454, 1.412, 1.357, 1.247, 1.069, 0.820, 0.447
   * - AUX_BRANCH_DEG_0 to _7
     - -82.2, -82.3, -82.8, -83.4, -83.9, -84.0, -82.9, -80.1 deg
   * - STAGE_VT_V, STAGE_SLOPE_V, STAGE_EXPONENT, STAGE_GAIN
     - 0.565 V, 0.107 V, 3.17, 1.13
   * - STAGE_IMAX_A, STAGE_SHARPNESS, STAGE_KNEE_V, STAGE_KNEE_EXPONENT, STAGE_LAMBDA
     - 90.4 mA, 1.24, 0.389 V, 0.343, 0.057 /V
   * - MAIN_CAP_* (C_s, v_j, m, C_t, v_e, w)
     - 1.78 pF, 0.046 V, 0.079, 3.10 pF, 0.657 V, 0.088 V
   * - AUX_CAP_*
     - 1.80 pF, 0.007 V, 0.077, 3.25 pF, 0.653 V, 0.082 V
   * - MAIN_FEEDBACK_RE_0, _1, _2 and MAIN_FEEDBACK_IM_0, _1, _2, over 0.043 to 1.39 V
     - -0.0021, 0.0140 /V, -0.0048 /V2 and 0.0048, 0.0065 /V, -0.0017 /V2
   * - AUX_FEEDBACK_RE_0, _1, _2 and AUX_FEEDBACK_IM_0, _1, _2, over 0.047 to 1.42 V
     - 0.0009, -0.0061 /V, 0.0074 /V2 and 0.0067, 0.0015 /V, -0.0005 /V2
   * - MAIN_RF_AMPLITUDE_0 to _7
     - 0.043, 0.171, 0.338, 0.521, 0.766, 1.047, 1.276, 1.393 V
   * - MAIN_RF_GAIN_0 to _7
     - 0.963, 0.952, 0.946, 0.936, 0.934, 0.957, 0.984, 1.032
   * - MAIN_RF_DEG_0 to _7
     - -29.8, -26.4, -21.0, -17.7, -16.3, -16.0, -16.2, -16.6 deg
   * - AUX_RF_AMPLITUDE_0 to _7
     - 0.047, 0.183, 0.355, 0.541, 0.788, 1.071, 1.301, 1.417 V
   * - AUX_RF_GAIN_0 to _7
     - 0.260, 0.552, 0.843, 0.906, 0.911, 0.908, 0.939, 1.003
   * - AUX_RF_DEG_0 to _7
     - -122.4, -96.1, -54.4, -32.3, -23.2, -21.2, -21.5, -22.3 deg
   * - MAIN_ADMITTANCE_G_1, _G_2, _B_1, _B_2, up to 1.35 V
     - -0.44 mS/V, 0.49 mS/V2, 0.73 mS/V, -0.78 mS/V2
   * - AUX_ADMITTANCE_G_1, _G_2, _B_1, _B_2, up to 1.39 V
     - -1.93 mS/V, 1.23 mS/V2, -2.04 mS/V, 0.41 mS/V2
   * - Z_MAIN_MAIN, Z_MAIN_AUX = Z_AUX_MAIN, Z_AUX_AUX
     - 289.1 + j3.0, 63.3 - j101.5, 37.4 - j24.0 ohm
   * - Z_OUT_MAIN, Z_OUT_AUX
     - 30.7 - j78.4, 22.8 - j21.4 ohm
   * - Z2_MAIN_MAIN, Z2_AUX_AUX (cross terms under 0.3 ohm)
     - 6.4 + j22.3, 3.2 + j11.4 ohm
   * - Z3_MAIN_MAIN, Z3_AUX_AUX (cross terms 0.56 ohm)
     - -0.4 - j16.4, 1.0 - j7.6 ohm
   * - Z4_MAIN_MAIN, Z4_MAIN_AUX, Z4_AUX_MAIN, Z4_AUX_AUX
     - 318.0 + j136.8, -21.6 - j12.0, -23.0 - j3.8, 15.3 + j40.6 ohm
   * - MAIN_DC_OHM, AUX_DC_OHM
     - 4.17 ohm, 2.34 ohm

The main's common mode resonates near its 4th harmonic: the secondary's
halves, 5.2 nH each with a coupling of 0.7, leave 1.56 nH a side against
the stage's own capacitance, so Z4_MAIN_MAIN is 346 ohm at tt and 281 ohm
at ff_cold. At the back-off drive of ff_cold the macro's main drain carries
0.18 V of 2nd and 0.31 V of 4th harmonic on its 2.1 V swing, and the model
of the hand run at ff_cold on commit 4afb040 gives 0.17 V and 0.31 V.

Agreement with the transistors
------------------------------

The bench also drives the macro (``bench/model_macro.spice``, the drive and
settling of ``bench/sweep.spice``: 150 ns, then a 100 ns window) at -38 dBm,
around the model's own back-off and saturation drives, and at more levels
until saturation and the back-off output each lie within a 2 dB step. From
these it takes the transistors' psat and back-off drive as the sweep bench
does, runs the macro once more at the transistors' back-off drive and at the
model's, and prints ``model.error_db``, the larger of the two differences of
output power. The specification's row model_agreement holds it to 0.5 dB,
and the project's row model_margin to 0.3 dB. The macro runs at each
corner's own vpa, so psat here is not the psat row's figure at 1.6 V.

The ``.ci/run`` of commit 982e5dd, on the circuit whose combiner main node
and aux depth were set in this step, read error_db 0.14, 0.17, 0.09 and
0.004 dB and qam_de_pct 33.8, 28.4, 34.0 and 34.1% at tt, ss_hot, ss_cold
and ff_cold, with model_settled at most 0.026 dB. The table below is from
hand runs on the circuit of commit e4f4f9c with the model of commit 4afb040.

.. list-table:: ``signoff sim signoff/angdor.toml model --corner C --samples 0 -j 1`` on commit 4afb040
   :header-rows: 1

   * - Corner
     - error_db
     - psat, model and macro
     - small-signal gain, model and macro
     - model de at back-off
     - qam_de_pct
     - chain_match_db, settle_db
   * - tt
     - 0.24 dB
     - 16.81, 16.78 dBm
     - 9.95, 9.99 dB
     - 32.8%
     - 33.2%
     - 0.09, 0.007 dB
   * - ss_hot
     - 0.23 dB
     - 14.11, 14.12 dBm
     - 8.89, 8.95 dB
     - 27.4%
     - 27.6%
     - 0.18, 0.019 dB
   * - ss_cold
     - 0.23 dB
     - 15.92, 15.83 dBm
     - 8.42, 8.43 dB
     - 32.6%
     - 33.0%
     - 0.13, 0.020 dB
   * - ff_cold
     - 0.13 dB
     - 19.96, 20.05 dBm
     - 12.79, 12.86 dB
     - 32.6%
     - 34.7%
     - 0.05, 0.004 dB

The model reads high at back-off at every corner, psat agrees within
0.09 dB and the small-signal gain within 0.07 dB. The same command on
commit e4f4f9c, before the harmonics, the admittance under drive and the
branch table, read 0.03, 0.21, 0.21 and 0.49 dB at tt, ss_hot, ss_cold and
ff_cold, with qam_de_pct 31.2, 27.0, 32.5 and 32.0% and settle_db 0.009,
0.019, 0.020 and 0.002 dB. Then the model read low at ff_cold, where its
main and aux currents came out 13 degrees closer to quadrature than the
macro's while their magnitudes agreed within 0.2 dB.

The remaining error is the main's current in the knee. Given the macro's own
gate and drain waveforms at its back-off drive (harmonics included), the
main current of attempt 16 below reads 0.56 dB high at tt and 0.28 dB high
at ff_cold, and 0.1 to 0.2 dB low at 4 to 12 dBm at tt. The dc sweep
itself, taken as a table in place of the law, gives 0.46 dB at tt, so it is the stage at
900 MHz that carries less than its dc current when the drain dips below
about 0.5 V at a moderate gate drive. The loaded chain's main reaches that
depth only at higher drive, so neither the admittance nor a knee fitted there
takes it up. A model of the cascode's internal node as a node of its own, with
each device's law, is the next step if the margin is needed.

Run times
---------

User and system time of ``signoff sim signoff/angdor.toml model --corner C
--samples 0 -j 1`` under ``/usr/bin/time``, two runs at a time, with other
jobs on the machine. The bench of commit ef64a01, with one chain level fewer
than that of 4afb040, took 4.3 minutes at ss_hot against 3.2, so a single
figure can move by a third.

.. list-table::
   :header-rows: 1

   * - Commit
     - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - e4f4f9c
     - chain at a 10 ps step, eight levels in each chain, stage gate in 0.05 V steps from 0 V
     - 7.1 min
     - 8.8 min
     - 8.6 min
     - 7.8 min
   * - 2550175
     - chain at a 20 ps step, stage gate in 0.1 V steps from 0.3 V
     - 5.0 min
     - 3.8 min
     - 5.1 min
     - 4.3 min
   * - 4afb040
     - loaded chain at six levels
     - 3.3 min
     - 3.2 min
     - 3.3 min
     - 4.2 min

The same four runs took 46.2 minutes in the CI run of commit e4f4f9c. In
the run at ss_hot on commit 4afb040 the drive chain took 96 s of 183 s, the
macro 50 s, the model's own runs about 20 s and the stage's dc sweep 1 s. The stage fit reads the same
points of the shorter sweep and gives the same law (fit_stage_rms
unchanged at every corner).

Each change of the bench moved error_db by less than 0.05 dB and left
model_settled met:

.. list-table:: error_db
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - model of 4910f88, blocks of e4f4f9c (see below)
     - 0.220 dB
     - 0.227 dB
     - 0.198 dB
     - 0.087 dB
   * - 2550175, 20 ps step
     - 0.226 dB
     - 0.229 dB
     - 0.205 dB
     - 0.089 dB
   * - ef64a01, loaded chain at five levels, not kept
     - 0.241 dB
     - 0.189 dB
     - 0.178 dB
     - 0.139 dB
   * - 4afb040, loaded chain at six levels
     - 0.238 dB
     - 0.233 dB
     - 0.227 dB
     - 0.133 dB

The first row is the bench of commit 4910f88 run by a copy of
``meas/model_bench.tcl`` that takes the stage, drive, chain and wake runs
stored by the hand runs on commit e4f4f9c (whose decks it writes
identically) and simulates the combiner and macro decks afresh. The row of
commit ef64a01 is ``signoff sim`` at ss_hot and ff_cold and the same kind of
copy on the chain runs of commit 2550175 at tt and ss_cold. Five loaded
levels moved ff_cold by 0.050 dB, so -4 dBm, the level nearest the back-off
drive, was put back. settle_db stayed at or below 0.020 dB at every step.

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
pointed at the folder of the hand run at tt on commit 4afb040.

.. list-table:: ``make model-amam``, tt, 0.1 dB steps from -38 to 20 dBm
   :header-rows: 1

   * - Figure
     - Value
   * - psat, and its drive
     - 16.82 dBm, 9.87 dBm
   * - small-signal gain, peak gain
     - 9.95 dB, 14.11 dB
   * - gain at back-off
     - 14.00 dB
   * - drain efficiency at psat and at back-off
     - 42.1%, 32.9%
   * - AM-PM from 10 dB back-off to psat
     - 9.7 deg

The macro's own phase moved by 7.1 deg over the same span on commit 8ee517c
(a 0.5 dB sweep from -8 to 1 dBm by a copy of ``bench/model_macro.spice``
with ammeters at the stage drains); it has not been measured since.

.. list-table:: ``make model-acpr``, tt, 20000 symbols, 159808 samples
   :header-rows: 1

   * - Figure
     - Value
   * - average output, average available input
     - 11.01 dBm, -2.29 dBm
   * - average drain efficiency
     - 33.2%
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

Earlier versions
----------------

Figures are error_db at tt, ss_hot, ss_cold and ff_cold. Attempts 1 to 13
are described in ``doc/failures.rst``; the rest were made for this version.

- 1: stage transconductance at 900 MHz from an ac run (a240ba1), 0.20,
  1.07, 0.75 and 0.43 dB.
- 2: branches and stages fitted on the loaded chain, 0.27, 0.49, 0.35 and
  0.52 dB, with the small-signal gain 0.4 to 0.9 dB high.
- 3: as 2 without the levels whose drain dips below 0.3 V, 0.60 dB at
  ss_hot and 0.53 dB at ff_cold.
- 4: stages fitted with the drains held (6742bb9), 0.06, 0.43, 0.42 and
  0.64 dB.
- 5 to 7: the drain's return to the gate, the output capacitance against
  the drain, and the aux's small levels in a quadratic drive, at best 0.07,
  0.16, 0.20 and 0.49 dB (attempt 6).
- 8: gate drive as a table (9636eff), 0.03, 0.21, 0.30 and 0.42 dB.
- 9 and 10: a knee floor, or the knee fitted on the loaded chain, 0.06 dB
  at ff_cold with psat 0.27 dB high, or 0.73 dB at ff_cold.
- 11: stage law on 0.1 V drain steps below 1 V (8ee517c), 0.03, 0.19, 0.27
  and 0.40 dB, and 0.03, 0.21, 0.21 and 0.49 dB on the circuits of e4f4f9c.
- 12 and 13: three more chain levels, or a fixed aux admittance, 0.39 dB at
  ff_cold, or better at ff_cold and worse at the slow corners.
- 14: drain harmonics 2 to 4 alone, 0.14, 0.25, not run and 0.51 dB.
- 15: with an admittance under drive that has a constant term, 0.35 dB at
  tt and 0.04 dB at ff_cold, with the small-signal gain 0.16 and 0.25 dB
  high there, because the held constant lands on the class-C aux at rest.
- 16: with the admittance zero at rest and the branch still a Rapp limiter,
  0.34, 0.30, 0.30 and 0.01 dB. The limiter's smoothness could not follow
  the aux's gain, which falls by 4% from -26 to -8 dBm as the aux starts to
  conduct, so its gate read up to 0.18 dB high at back-off.
- 17: with the branch as a table (4910f88), 0.22, 0.23, 0.20 and 0.09 dB.
  Kept.

Attempts 14 to 17 are the bench of their commit run, as in the table of run
times, on the block runs of the hand runs on commit e4f4f9c. Set against the
macro's own gate and drain waveforms at its back-off drive (hand runs of a
copy of ``bench/model_macro.spice`` that saves the gate, drain and stage
pin waveforms, tt and ff_cold, with a script outside the repository), four
more changes to the fits of 16 were tried and not kept: the knee refitted on
the loaded chain with its harmonics (main current still 0.53 to 0.58 dB high
at tt), the dc sweep as a table in place of the law (0.46 dB), the loaded
chain's main load at 130 ohm (0.46 dB), and the drive table applied to the
current in place of the gate (main 0.16 dB at tt, but the aux 0.9 to 1.3 dB
low at 4 to 12 dBm). Attempt 16 with an admittance under drive on the main
alone read 0.13, 0.14, 0.11 and -0.15 dB of output at the macro's back-off
drive (the model's own test bench against hand runs of the macro), but was
not kept, since the loaded chain shows the aux's at every corner.
