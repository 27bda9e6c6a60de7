`timescale 1ns / 1ps

module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic bias_en,
  output logic drv_en,
  output logic ready
);

  localparam int DRIVER_COUNT = 16;
  localparam int READY_COUNT = 24;

  logic clear_n;
  logic gate_open;
  logic gated_clk;
  logic en_meta;
  logic en_sync;
  logic [4:0] count;

  // Every flop is cleared while en is low, so the outputs fall even if clk
  // has stopped, and the clock gate can take en alone as its enable.
  assign clear_n = rst_n & en;

  // clock gate
  // An en edge as the latch closes can give gated_clk a runt pulse. Only
  // en_meta, the synchroniser's first stage, can be upset, because on a rising
  // en every other flop has D equal to its reset value and on a falling en
  // every flop is held in reset.
  // The latch is also open during reset. A latch that powers up unknown with
  // clk stopped high would otherwise give the flops an unknown clock as their
  // clear is lifted, and the kit's flop models then turn unknown.
  always_latch
    if (!(clk && rst_n))
      gate_open = en;

  assign gated_clk = clk & gate_open;

  // en synchroniser
  always_ff @(posedge gated_clk or negedge clear_n)
    if (!clear_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end

  // wake-up count
  always_ff @(posedge gated_clk or negedge clear_n)
    if (!clear_n)
      count <= '0;
    else if (en_sync && count != READY_COUNT - 1)
      count <= count + 1'b1;

  always_ff @(posedge gated_clk or negedge clear_n)
    if (!clear_n) begin
      drv_en <= 1'b0;
      ready <= 1'b0;
    end else begin
      drv_en <= en_sync && count >= DRIVER_COUNT - 1;
      ready <= en_sync && count == READY_COUNT - 1;
    end

  assign bias_en = en_sync;

endmodule
