// preload of the RTL, which has no cells to force
localparam int FLOPS = 9;
logic [FLOPS-1:0] flop_value;

task automatic hold_flops;
endtask

task automatic capture_flops;
  {dut.ready, dut.drv_en, dut.count, dut.en_sync, dut.en_meta} = flop_value;
endtask

task automatic release_data;
endtask

task automatic release_flops;
endtask

function automatic logic [FLOPS-1:0] flop_state;
  return {dut.ready, dut.drv_en, dut.count, dut.en_sync, dut.en_meta};
endfunction

function automatic logic latch_state;
  return dut.gate_open;
endfunction
