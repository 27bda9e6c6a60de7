`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 31.25;
  localparam real SLACK = 0.01;
  localparam real CLEAR_TIME = 1.0;

  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic rst_n;
  logic en;
  wire bias_en, drv_en, ready;

  int passed = 0;
  int failed = 0;
  int unknowns = 0;
  int gated_edges = 0;
  logic watch_unknowns = 1'b0;
  real phase_list [6] = '{0.0, 0.3, 7.5, 15.625, 24.0, 31.0};

  realtime en_rise, bias_rise, drv_rise, ready_rise;

  // DUT=sequencer_cells runs the same checks on the synthesised netlist
`ifndef DUT
`define DUT sequencer
`endif
  `DUT dut (.*);

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  always @(posedge dut.gated_clk) gated_edges++;

  // rise times
  always @(posedge bias_en) bias_rise = $realtime;
  always @(posedge drv_en) drv_rise = $realtime;
  always @(posedge ready) ready_rise = $realtime;

  // unknown outputs after the first reset
  always @(clk or bias_en or drv_en or ready)
    if (watch_unknowns && ^{bias_en, drv_en, ready} === 1'bx) begin
      unknowns++;
      if (unknowns == 1)
        $display("unknown output at %0.3f ns: %b%b%b", $realtime, bias_en, drv_en, ready);
    end

  task automatic check(input bit condition, input string what);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // en rises a given time after a clk rising edge
  task automatic wake(input real phase, input string label);
    @(posedge clk);
    #(phase);
    bias_rise = -1.0;
    drv_rise = -1.0;
    ready_rise = -1.0;
    en = 1'b1;
    en_rise = $realtime;
    #(30 * PERIOD);
    check(bias_rise > 0 && bias_rise - en_rise <= 3 * PERIOD,
          $sformatf("%s: bias_en %0.2f ns after en", label, bias_rise - en_rise));
    check(bias_rise - en_rise > PERIOD,
          $sformatf("%s: bias_en %0.2f ns after en, inside one synchroniser cycle", label, bias_rise - en_rise));
    check(drv_rise > 0 && $abs(drv_rise - bias_rise - 16 * PERIOD) < SLACK,
          $sformatf("%s: drv_en %0.2f ns after bias_en", label, drv_rise - bias_rise));
    check(ready_rise > 0 && $abs(ready_rise - drv_rise - 8 * PERIOD) < SLACK,
          $sformatf("%s: ready %0.2f ns after drv_en", label, ready_rise - drv_rise));
    check(ready_rise > 0 && ready_rise - en_rise <= 27 * PERIOD,
          $sformatf("%s: ready %0.2f ns after en", label, ready_rise - en_rise));
    check(bias_en && drv_en && ready, $sformatf("%s: all outputs high at ready", label));
  endtask

  task automatic sleep(input real phase, input string label);
    @(posedge clk);
    #(phase);
    en = 1'b0;
    #(CLEAR_TIME);
    check({bias_en, drv_en, ready} === 3'b000, $sformatf("%s: outputs cleared as en falls", label));
    #(2 * PERIOD);
    gated_edges = 0;
    #(8 * PERIOD);
    check(gated_edges == 0, $sformatf("%s: %0d gated clock edges in power-down", label, gated_edges));
  endtask

  // a failure ends in $stop, which vvp -N turns into exit code 1
  task automatic summary();
    $display("unknowns = %0d", unknowns);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $stop(0);
    $finish(0);
  endtask

  initial begin
    #(50000.0);
    check(1'b0, "time-out");
    summary();
  end

  initial begin
    // reset from unknown inputs
    #1.0;
    rst_n = 1'b0;
    en = 1'b0;
    #(3.3 * PERIOD);
    check({bias_en, drv_en, ready} === 3'b000, "outputs low and known in reset");
    en = 1'b1;
    #(4 * PERIOD);
    check({bias_en, drv_en, ready} === 3'b000, "reset holds the outputs with en high");
    en = 1'b0;
    #(2 * PERIOD);
    rst_n = 1'b1;
    watch_unknowns = 1'b1;
    gated_edges = 0;
    #(4 * PERIOD);
    check({bias_en, drv_en, ready} === 3'b000, "outputs low and known after reset");
    check(gated_edges == 0, "no gated clock after reset with en low");

    // wake-up at several clk phases
    foreach (phase_list[i]) begin
      wake(phase_list[i], $sformatf("wake at phase %0.2f ns", phase_list[i]));
      sleep(phase_list[(i + 3) % $size(phase_list)], $sformatf("sleep after phase %0.2f ns", phase_list[i]));
    end

    // restart mid-sequence
    @(posedge clk);
    en = 1'b1;
    #(21 * PERIOD + 7.0);
    check(drv_en === 1'b1 && ready === 1'b0, "restart: drv_en high and ready low before restart");
    en = 1'b0;
    #(CLEAR_TIME);
    check({bias_en, drv_en, ready} === 3'b000, "restart: outputs cleared as en falls");
    #(40.0);
    wake(11.0, "restart after drv_en");

    // a glitch on en shorter than a clk cycle
    #(5 * PERIOD + 3.0);
    en = 1'b0;
    #(CLEAR_TIME);
    check({bias_en, drv_en, ready} === 3'b000, "glitch: outputs cleared");
    #(5.0);
    bias_rise = -1.0;
    drv_rise = -1.0;
    ready_rise = -1.0;
    en_rise = $realtime;
    en = 1'b1;
    #(30 * PERIOD);
    check(bias_rise > 0 && bias_rise - en_rise <= 3 * PERIOD, "glitch: bias_en restarts");
    check(drv_rise > 0 && $abs(drv_rise - bias_rise - 16 * PERIOD) < SLACK, "glitch: drv_en count restarts");
    check(ready_rise > 0 && ready_rise - en_rise <= 27 * PERIOD, "glitch: ready in time");

    // clk stopped as en falls
    @(negedge clk);
    clock_running = 1'b0;
    #(2 * PERIOD);
    en = 1'b0;
    #(CLEAR_TIME);
    check({bias_en, drv_en, ready} === 3'b000, "stopped clk: outputs cleared as en falls");
    #(PERIOD);
    en = 1'b1;
    #(4 * PERIOD);
    check({bias_en, drv_en, ready} === 3'b000, "stopped clk: no wake-up without clk");
    ready_rise = -1.0;
    clock_running = 1'b1;
    #(30 * PERIOD);
    check(ready_rise > 0, "stopped clk: wakes once clk returns");

    // reset in the middle of a sequence
    en = 1'b0;
    #(3 * PERIOD);
    en = 1'b1;
    #(10 * PERIOD + 4.0);
    check(bias_en === 1'b1 && drv_en === 1'b0, "bias_en alone before reset");
    rst_n = 1'b0;
    #(CLEAR_TIME);
    check({bias_en, drv_en, ready} === 3'b000, "reset mid-sequence clears the outputs");
    #(3 * PERIOD);
    rst_n = 1'b1;
    #(4 * PERIOD);
    check(bias_en === 1'b1, "en held high wakes again after reset");

    check(unknowns == 0, $sformatf("%0d unknown outputs after reset", unknowns));
    summary();
  end

endmodule
