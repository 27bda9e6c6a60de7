Wake-up sequencer
=================

The sequencer (``rtl/sequencer.sv``) wakes the macro from power-down on the
32 MHz reference. It synchronises en in two flops and then counts clk.
bias_en rises with the synchroniser's second stage, drv_en 16 clk later and
ready 8 clk after that. en low clears every flop asynchronously, so the
outputs fall at once even with clk stopped, and rst_n does the same. A latch
clock gate stops the flops' clock while en is low.

The counts below start at the first rising clk edge after en rises.

.. list-table::
   :header-rows: 1

   * - Output
     - Rises after edge
     - Time after en
   * - bias_en
     - 2
     - 31.25 to 62.5 ns
   * - drv_en
     - 18
     - 531.25 to 562.5 ns
   * - ready
     - 26
     - 781.25 to 812.5 ns

Clock gate
----------

The latch (gate_open) is transparent while clk is low and holds en while clk
is high, and the flops run on clk and gate_open. The latch is also
transparent while rst_n is low. A latch that powers up unknown with clk
stopped high is then known when reset is released, and the flops never see
an unknown clock as their clear is lifted (``failures.rst``).

An en edge as the latch closes can give the gated clock a runt pulse. Only
the synchroniser's first stage can be upset by it, because on a rising en
every other flop has D equal to its reset value and on a falling en every
flop is held in reset.

In power-down the sequencer's share of the current is taken by the
``powerdown`` bench from the synthesised netlist of
``scripts/synth_sequencer.tcl`` (``build/sequencer_cells.spice``, kit cells
at transistor level with the clock running), not from the routed one. The
cells that the flow adds for the clock tree and for timing repair are therefore
left out of the row powerdown_logic.

Testbenches
-----------

Three command benches of ``signoff/angdor.toml`` hold the logic's rows. Each
runs once, with no corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Figures
     - Rows
   * - seq_test
     - ``tests/seq/seq_test.sh``
     - failures
     - sequencer_bench
   * - seq_reset
     - ``tests/seq/seq_reset.sh``
     - unknowns
     - sequencer_reset
   * - flow
     - ``flow/run.sh``
     - violations, slack_slow_ns, slack_fast_ns
     - flow_violations, slack_slow, slack_fast

``make seq-test``, ``make seq-reset`` and ``make flow`` run them by hand. The
two Icarus benches synthesise the RTL of their own tree with
``scripts/synth_sequencer.tcl`` into their run folder, and run on the RTL and
on that netlist with the kit's Verilog models (``FUNCTIONAL``, 0.1 ns unit
delay). Each figure is the sum over both views.

seq_test (``tests/seq/wake_tb.sv``) places the sequencer beside the gate-bias
wake-up model (``angdor_wake`` with its default parameters). A reference
count of the rising clk edges since en and rst_n were last both high gives
the expected outputs, which are compared at every falling clk edge. The run
contains:

- a first wake-up, held 4 us to take the settled vgm and vga;
- en dropped at each of 29 steps of the count (0 to 28 edges), once within
  one clk phase and once for two edges, each followed by a whole wake-up;
- rst_n asserted at each of the same steps with en held high, and once in
  power-down;
- clk stopped high and low while awake, en dropped with no clock, clk
  restarted with en low, stopped again and en raised with no clock.

Besides the count, every wake-up must give ready within 1 us of en (or of the
release of rst_n, or of the clock's return), with vgm and vga within 2% of
their settled values at ready. The outputs must be clear 1 ns after en or
rst_n falls, and the gated clock must not rise while en is low.

seq_reset (``tests/seq/reset_tb.sv``) releases reset from every power-up
state of the nine flops and the latch, each 0, 1 or unknown (59,049 states),
with en and clk each low or high at release, 236,196 releases a view. The
latch is loaded through clk and en, and the flops through a forced edge of
their clock with their clears forced off (``tests/seq/storage.tcl`` writes
these forces from the netlist), and the loaded state is read back before
reset. Reset is then asserted with clk stopped at its release level, held
for two periods and released. Three clk periods follow with en at its
level, then a whole wake-up and power-down. An output counts once a release
if it is ever unknown after the release.

Flow
----

``flow/run.sh`` runs the stock OpenROAD-flow-scripts under ``$FLOW_HOME`` on
the sequencer through routing and the final report. Everything it writes is
under ``build/flow`` (or the run folder of signoff). It then loads the routed
database with its OpenRCX parasitics once for each corner, with that
corner's Liberty alone and ``flow/sequencer.sdc``, and takes the worst
setup, recovery and clock gating setup slack and the worst hold, removal and
clock gating hold slack. The run fails unless the gating check of the and
gate that drives gated_clk is found at both corners.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Platform
     - sky130hd, synthesis with read_slang
   * - Clock
     - clk, 31.25 ns, 0.25 ns uncertainty
   * - Ports
     - en 6.25 ns after the rising clk edge, rst_n 6.25 ns after the
       falling edge, outputs 6.25 ns before the rising edge into 20 fF
   * - Derate
     - 0.95 early, 1.05 late
   * - Corners
     - slow ``sky130_fd_sc_hd__ss_100C_1v60``, fast
       ``sky130_fd_sc_hd__ff_n40C_1v95``
   * - Hold margin
     - 0.25 ns
   * - Die
     - 60 um square, core 48.8 by 49 um

rst_n also holds the latch open, so OpenSTA times its and gate with clk as a
second clock gate, which asks for rst_n to move only while clk is low.
rst_n is therefore taken as launched from the falling clk edge. A change of
rst_n while clk is high is harmless, because the latch then either opens as
the flops enter reset or closes holding the en that it already passes.

violations counts the detailed router's last DRC count, the nets that
check_antennas reports and the max slew and max capacitance violations at
both corners. Negative slack is left to the two slack figures.

Results
-------

The figures below were printed by ``signoff sim signoff/angdor.toml BENCH
--corner tt`` on commit e9a4071.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - seq_test.failures
     - at most 0
     - 0 (8,848 checks on each view)
   * - seq_reset.unknowns
     - at most 0
     - 0 (236,196 releases on each view)
   * - flow.violations
     - at most 0
     - 0
   * - flow.slack_slow_ns
     - at least 0
     - 1.401 (hold, setup 9.321)
   * - flow.slack_fast_ns
     - at least 0
     - 0.274 (hold, setup 9.142)

The clock gate's own check has 1.910 ns of hold and 12.663 ns of setup slack
at the slow corner, and 0.453 ns and 14.458 ns at the fast corner.

The planted fault ``tests/faults/bias_from_first_stage.patch`` takes bias_en
from the synchroniser's first stage. Applied to a copy of the same commit,
it gave 350 failures in seq_test (175 on each view, every one a bias_en high
after the first edge of a wake-up), run by hand with ``bash
tests/seq/seq_test.sh``.
