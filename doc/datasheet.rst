Angdor datasheet
================

Angdor is a 900 MHz two-way Doherty power amplifier macro on SKY130
(sky130A) for the transmitter of a sub-GHz radio. It delivers at least
12 dBm into 50 ohm from a 1.6 V PA supply and holds at least 20% drain
efficiency 6 dB below saturation. The macro has a power-down state, and a
wake-up sequencer enables its bias and its drivers in a fixed order.

A differential input is split into quadrature by one RC-CR section and
amplified by one class-A driver per branch. The drivers feed two identical
cascode stages (nfet_01v8 under nfet_g5v0d10v5), the main biased class AB
and the auxiliary class C. A parallel-combining-transformer network with
Q = 12 coil models combines the two stages into 50 ohm, and its loss is
included in every efficiency figure. A constant-gm generator with a
start-up branch sets the gate biases (vgm, vga), the cascode gate (vcas) and
the driver bias (vbd).

Block diagram
-------------

::

                  RC-CR splitter      class-A drivers        cascode stages        PCT combiner (Q = 12 coils)
  rfip/rfin --+-- CR (lead) -> driver (main, 5 units) --C--> main, class AB ==> TM1 2:2, k1 0.5 ==+
   50 ohm     |                                                                                     +==> TM2 1:1, k2 0.85 ==> rfout
              +-- RC (lag) --> driver (aux, 5 units) ---C--> aux, class C ======================+       50 ohm
                               ^ vbd                  ^ vgm / vga, vcas
  en, clk, rst_n --> sequencer --> bias_en --> bias (constant gm, start-up, power-down)
                               --> drv_en --> drivers
                               --> ready

Pins
----

The macro is the subcircuit ``angdor`` in ``circuit/angdor.spice``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rfip, rfin
     - input
     - differential RF input at 900 MHz, driven from 50 ohm and ac-coupled inside
   * - rfout
     - output
     - single-ended RF output into 50 ohm to vss
   * - vpa
     - supply
     - PA supply at the combiner's centre taps, the only supply that drain efficiency counts
   * - vdd
     - supply
     - bias and driver supply
   * - vss
     - ground
     -
   * - bias_en
     - input, vdd logic
     - enables the bias generator, and low pulls every bias output to vss, vcas first. Loads the driving cell with 51 kohm to vss.
   * - drv_en
     - input, vdd logic
     - steers the driver current from the dummy pairs to the input pairs. Loads the driving cell with 102 kohm to vss.

The wake-up sequencer is the module ``sequencer`` in ``rtl/sequencer.sv``.
Its outputs reach the macro through sky130_fd_sc_hd buffers.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 32 MHz reference
   * - rst_n
     - input
     - asynchronous reset, active low
   * - en
     - input
     - asynchronous request, synchronised inside, and low clears every output at once. Remove the RF drive before en falls (see Wake-up and power-down).
   * - bias_en
     - output
     - to the macro's bias_en
   * - drv_en
     - output
     - to the macro's drv_en
   * - ready
     - output
     - the amplifier may be driven

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - PA supply, vpa
     - 1.6
     - 1.8
     - 2.5
     - V
   * - Bias supply, vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Carrier frequency
     -
     - 900
     -
     - MHz
   * - Source and load impedance
     -
     - 50
     -
     - ohm
   * - Sequencer clock, clk
     -
     - 32
     -
     - MHz

Every figure is taken at the five corners below. Slow devices run with high
resistors and capacitors and fast devices with low ones. ff_hot_vpa_high puts
the highest PA supply on fast devices at the lowest bias supply and 105 C,
where psat is set by the drive rather than by the drain swing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Resistors and capacitors
     - vdd (V)
     - vpa (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 1.8
     - 1.8
     - 27
   * - ss_hot
     - ss
     - high
     - 1.62
     - 1.6
     - 105
   * - ss_cold
     - ss
     - high
     - 1.62
     - 1.6
     - -40
   * - ff_cold
     - ff
     - low
     - 1.98
     - 2.5
     - -40
   * - ff_hot_vpa_high
     - ff
     - low
     - 1.62
     - 2.5
     - 105

Some rows fix a condition at every corner. Saturated power (psat) is taken
at vpa 1.6 V, device stress at vpa 2.5 V and power-down current at 105 C, so
ss_hot and ss_cold are the same run for power-down. Quiescent current is
specified at tt alone. The mismatch rows draw ten fixed-seed samples of
mismatch at tt.

Electrical characteristics
--------------------------

The tables below are written by ``make datasheet`` (``scripts/datasheet_table.tcl``)
from the ``spec/values.csv`` and ``spec/table.md`` that a sign-off run leaves,
and are not edited by hand. Min and Max are the least and the greatest figure
over the corners, with the corner that gave each. Typ is the figure at tt.
Limits are the specification's. A stretch row is printed and gates nothing.
Status is signoff's own verdict, and a row that stands on the pending list is
marked so.

The Source column says which netlist a figure comes from:

- *extracted stage*: both output stages are the drawn stage, simulated from
  the lumped netlist of its RC extraction (see Layout), while the splitter,
  drivers, combiner and bias are schematics. signoff labels such a run
  "schematic" because those four blocks are not drawn.
- *model*: the real-number SystemVerilog model.
- *RTL* and *routed layout*: the sequencer in Icarus and after the OpenROAD
  flow.

The present tables come from ``signoff run signoff/angdor.toml``, run whole
on a clone of commit 6972b58 after ``make all``, with ten mismatch samples at tt
and five at ss_hot.

.. include:: datasheet_table.rst

Typical performance
-------------------

The sweep bench drives the macro from the 50 ohm source at one input level
per transient and reads each level after 150 ns of drive. It runs the
levels once more with both auxiliary gates grounded, from the flat gain up to
the reference's own 1 dB compression, which gives the aux-off reference.

.. figure:: sweep_tt.png

   Output power, power gain and drain efficiency against available input
   power at tt (vpa 1.8 V), with the aux-off reference. Run: the sweep at
   tt in the sign-off run of commit 6972b58.

.. figure:: sweep_ss_hot.png

   The same at ss_hot (vpa 1.6 V, vdd 1.62 V, 105 C), the corner with the
   least back-off efficiency and gain of the locked corners. Run: the sweep
   at ss_hot in the sign-off run of commit 6972b58.

Drain efficiency rises all the way to saturation, because the combiner
itself passes about 45% of the stages' power at back-off and about 61% at
the peak. Device efficiency, the stages' fundamental power over their
supply power, and passive efficiency split that tilt apart. The main
stage's load is V\ :sup:`2`/(2P) of its fundamental power, the resistance
its channel current sees. With the auxiliary stage off it stays flat (269 ohm
at tt, 243 ohm at ss_hot). With the auxiliary stage on, it falls from 265 to
243 ohm at the back-off point and to 161 ohm at saturation at tt, and from
238 to 229 and 161 ohm at ss_hot, where the ratio falls short of the
row ``load_ratio``.

.. figure:: sweep_efficiency.png

   Drain, device and passive efficiency (left) and the main stage's load
   (right) against output power at tt and ss_hot, with the aux-off
   references. Runs: the two sweep runs above.

.. figure:: sweep_ampm.png

   Output phase against output power, referred to the lowest input level
   (-38 dBm), at tt and ss_hot. The row ``ampm`` reads the span from 10 dB
   back-off to saturation. Runs: the two sweep runs above.

Wake-up and power-down
----------------------

The sequencer synchronises en to clk and counts clk from there. At tt with
the kit's buffers at transistor level, the wake bench gives the times below,
counted from en rising at 101 ns (wake bench at tt in the sign-off run of
commit 6972b58).

.. list-table::
   :header-rows: 1

   * - Event
     - Rule, clk periods
     - At tt (ns after en)
   * - bias_en rises
     - within 3 after en
     - 61
   * - drv_en rises
     - 16 after bias_en
     - 562
   * - ready rises
     - 8 after drv_en
     - 811
   * - longest wake-up
     - 27, which is 844 ns
     -

drv_en only steers the driver current from the dummy pairs to the input
pairs on the same loads, so the stage gates see almost no step when it
rises. When en falls, the sequencer clears bias_en, drv_en and ready at
once, without a clock edge. The bias generator's switch on vcas is 25 times
the gate switches, so vcas falls to 10% within 1.5 ns of en, while the main
gates take 58 ns behind their feeds (a hand run of the wake deck with added
measures, tt, commit 58172f7). The vpa current peaks at 12.4 mA as en falls,
against 3.9 mA settled, and at 15.1 to 17.9 mA at the other corners (wake
bench in the sign-off run of commit 6972b58). The drivers' enable divider is
four times slower than the bias's, so their tail switches open after vcas
has fallen and the step of their drains reaches the stage gates with the
cascodes off.

Remove the RF drive before en falls. In power-down the drivers' input
devices are unbiased while their drains rest at vdd, and a drive near
saturation takes them past the 1.98 V rating of nfet_01v8 for as long as it
stays. The stress rows bind at saturation with the amplifier enabled, so
this is a condition of use.

.. figure:: wake.png

   en, bias_en, drv_en and ready (top) and the gate biases vgm and vga
   (bottom) from power-down to ready and back, at tt. en rises at 100 ns and
   falls at 3 us. Run: the wake bench at tt in the sign-off run of commit
   6972b58.

In this run vgm settles at 0.650 V and vga at 0.514 V. On the bias of
commit 58172f7, vga overshot to about 1.27 V some 110 ns after bias_en while
the bias started up, the 2 kohm gate feeds and the stage gates filtered the
overshoot so that the auxiliary stage's own gate (xdut.gap) stayed at or
below 0.519 V, and the vpa current peaked at 7.9 mA during wake-up (a hand
run of the same deck with three added measures, tt). That run was not
repeated on the present bias, whose vga has a resistor to vss. Both biases dip
by less than 1% as drv_en rises and are within 0.01% when ready rises.

Layout
------

The output stage is drawn once, in Magic, and placed twice (main and
auxiliary). Its GDS bounding box is 106.98 um by 61.0 um (6525.8 um²), read
with KLayout from ``build/layout/stage.gds`` as built by ``make all`` on
commit 3045edb, and signoff printed the same 6525.8 um² in the ``.ci/run``
of commit e6ff8fa. The coils of the combiner stay lumped models outside the
drawn core, and the splitter, drivers, bias, decoupling capacitors and the
combiner's capacitors are not drawn yet, so the macro has no area figure.
The stage has a sign-off of its own (``signoff/stage.toml``, with DRC, LVS
and its knee), which passed in the ``.ci/run`` of commit e6ff8fa. Its drawing and
extraction are described in ``doc/layout.rst``.

.. figure:: stage_layout.png

   The drawn stage, made by ``make plot`` (``layout/plot.py``) from
   ``build/layout/stage.gds`` on commit 3045edb. The stage has not changed
   since.

Behavioural model
-----------------

``model/angdor_model.sv`` is a real-number SystemVerilog model of the macro
for Icarus, with the gate-bias wake-up of ``model/angdor_wake.sv``. Its
parameters are fitted at every corner from block runs of the splitter, the
drivers, the drawn stage, the combiner and the bias (``doc/model.rst``).
The command bench ``model`` compares its output power 6 dB below its own
saturation with the macro's at the same corner, and drives it with a seeded
10 MSym/s 64-QAM signal of 5.8 dB PAPR at an average output 5.8 dB below its
psat.

.. list-table:: Model rows, sign-off run of commit 6972b58
   :header-rows: 1

   * - Corner
     - model_agreement (at most 0.5 dB; the project's model_margin, 0.3 dB)
     - qam_de (stretch, at least 18%)
   * - tt
     - 0.06 dB
     - 33.9%
   * - ss_hot
     - 0.17 dB
     - 28.5%
   * - ss_cold
     - 0.02 dB
     - 33.5%
   * - ff_cold
     - 0.13 dB
     - 35.2%
   * - ff_hot_vpa_high
     - 0.12 dB
     - 26.3%

A longer QAM run of the model at tt (20000 symbols, ``make model-acpr`` on
the model of a hand run of the bench at tt, files of commit 4afb040) gives
-31.8 dBc of adjacent-channel power at the output.

Open items
----------

The rows below stand on the pending list with their best figures and the
attempts made. They are printed as unmet. The figures in this section are
from the sign-off run of commit 6972b58, except those of the crossed corners,
which are hand runs named in ``doc/crossed_corners.rst``.

- ``load_ratio``: the main stage's load at back-off over the one at
  saturation is 1.42 at ss_hot and 1.20 at ff_hot_vpa_high against at least
  1.5, because the auxiliary stage conducts at back-off and, at ss_hot,
  carries only 0.90 of the main's current at saturation.
- ``aux_share_sat``: the auxiliary's in-phase current at saturation is 0.90
  of the main's at ss_hot and 0.94 at ss_cold, against 1.0 to 1.3.
- ``gain_expansion``: the gain rises by 3.5 to 5.9 dB above its flat value
  before it compresses, against at most 3 dB, mostly in the class-AB main.
- ``aux_cost``: the auxiliary stage costs 2.11 points of back-off efficiency
  at ss_hot and 7.19 at ff_hot_vpa_high against 1.5.
- ``driver_linear``: the class-A driver pairs are driven past cut-off at the
  psat drive.
- ``de_backoff_margin``: 20.62% at ff_hot_vpa_high against the project's
  22%. The specification's 20% is met there, and the row
  ``de_backoff_margin_locked`` holds the 22% at the four locked corners.

The stretch row ``ampm`` is missed at tt (12.8 degrees), ff_cold (28.6
degrees at vpa 2.5 V) and ff_hot_vpa_high (19.7 degrees), and gates
nothing. Its span takes the phase at psat - 10 dB and at psat, interpolated
between levels 1 dB apart over the window. Sweeps with every input level
moved 0.5 dB read 13.67 against 13.50 degrees at tt and 26.21 against
26.13 degrees at ff_cold (hand runs of commit 27bb162). At the crossed
corners every row of the specification that the benches print is met except
the quiescent current at tt with low passives (28.00 mA), which the
specification sets at the typical corner alone. The project's load,
share, expansion and cost rows miss at some crossings, and these stand on
the pending list too.

The sequencer's rows (self-checking bench, reset test, and routed flow with
1.40 ns of slack at the slow corner and 0.27 ns at the fast one, no
violations) are met (``doc/sequencer.rst``).
