`timescale 1ns / 1ps

// d_cosim may reorder scalar ports, so the pins travel as one vector each
// way, and its first node is the vector's most significant bit
module sequencer_cosim (
  input  logic [2:0] inputs,
  output logic [2:0] outputs
);

  sequencer sequencer (
    .clk    (inputs[2]),
    .rst_n  (inputs[1]),
    .en     (inputs[0]),
    .bias_en(outputs[2]),
    .drv_en (outputs[1]),
    .ready  (outputs[0])
  );

endmodule
