`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 31.25;
  localparam int READY_EDGE = 26;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  wire bias_en, drv_en, ready;

`ifndef DUT
`define DUT sequencer
`endif
  `DUT dut (.clk, .rst_n, .en, .bias_en, .drv_en, .ready);

  // preload tasks of the RTL or of the netlist
`ifdef STORAGE
  `include `STORAGE
`else
  `include "storage_rtl.svh"
`endif

  localparam int ELEMENTS = FLOPS + 1;

  int runs = 0;
  int unknowns = 0;
  int late = 0;
  logic watching = 1'b0;
  logic [2:0] unknown_seen;

  task automatic sample;
    if (^bias_en === 1'bx)
      unknown_seen[2] = 1'b1;
    if (^drv_en === 1'bx)
      unknown_seen[1] = 1'b1;
    if (^ready === 1'bx)
      unknown_seen[0] = 1'b1;
  endtask

  always @(bias_en or drv_en or ready)
    if (watching)
      sample();

  task automatic cycles(input int count);
    repeat (2 * count) begin
      #(PERIOD / 2);
      clk = ~clk;
      if (watching)
        sample();
    end
  endtask

  // one power-up state: value per element is 0, 1 or 2 for x
  task automatic release_from(input int state, input logic en_level, input logic clk_level);
    logic [ELEMENTS-1:0] value;
    int digits = state;

    for (int i = 0; i < ELEMENTS; i++) begin
      value[i] = (digits % 3 == 2) ? 1'bx : logic'(digits % 3);
      digits /= 3;
    end
    flop_value = value[FLOPS-1:0];

    // The latch is loaded through its own inputs and the flops by a forced
    // clock edge, with their clears held off, as if the chip had just powered up.
    rst_n = 1'b1;
    clk = 1'b0;
    en = value[FLOPS];
    hold_flops();
    #1.0 clk = 1'b1;
    #1.0 en = 1'b1;
    #1.0 capture_flops();
    #1.0 release_data();
    if (flop_state() !== flop_value || latch_state() !== value[FLOPS])
      $fatal(1, "seq_reset: preload of state %0d gave flops %b and latch %b",
             state, flop_state(), latch_state());

    // reset with clk stopped at its release level
    #1.0 en = en_level;
    clk = clk_level;
    #1.0 rst_n = 1'b0;
    release_flops();
    #(2 * PERIOD);
    rst_n = 1'b1;
    unknown_seen = '0;
    watching = 1'b1;
    #0.5 sample();

    // run, wake up to ready and power down
    cycles(3);
    #(PERIOD / 4) en = 1'b1;
    cycles(READY_EDGE + 2);
    if ({bias_en, drv_en, ready} !== 3'b111)
      late++;
    #(PERIOD / 4) en = 1'b0;
    cycles(1);
    watching = 1'b0;

    unknowns += unknown_seen[2] + unknown_seen[1] + unknown_seen[0];
    runs++;
  endtask

  initial begin
    int states;

    states = 3 ** ELEMENTS;

    for (int state = 0; state < states; state++)
      for (int levels = 0; levels < 4; levels++)
        release_from(state, levels[1], levels[0]);

    $display("seq_reset: %0d releases from %0d power-up states of %0d flops and the clock gate latch",
             runs, states, FLOPS);
    $display("seq_reset: %0d releases did not reach ready", late);
    $display("seq_reset.unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
