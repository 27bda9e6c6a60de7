`timescale 1ns / 1ps

module wake_tb;

  localparam real PERIOD = 31.25;
  localparam real CLEAR_TIME = 1.0;
  localparam real READY_LIMIT = 1000.0;
  localparam real BIAS_TOLERANCE = 0.02;
  localparam int BIAS_EDGE = 2;
  localparam int DRIVER_EDGE = BIAS_EDGE + 16;
  localparam int READY_EDGE = DRIVER_EDGE + 8;
  localparam int LAST_STEP = READY_EDGE + 2;

  // en moves this long after a rising clk edge, clear of both clk edges
  real phase_list [4] = '{3.0, 9.5, 19.0, 26.0};

  logic clk = 1'b0;
  logic clock_running = 1'b0;
  logic rst_n;
  logic en;
  wire bias_en, drv_en, ready;
  real vgm, vga, drive;

  int checks = 0;
  int failures = 0;
  logic checking = 1'b0;

  // DUT=sequencer_cells runs the same bench on the synthesised netlist
`ifndef DUT
`define DUT sequencer
`endif
  `DUT dut (.clk, .rst_n, .en, .bias_en, .drv_en, .ready);

  angdor_wake wake (.bias_en, .drv_en, .vgm, .vga, .drive);

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20)
        $display("seq_test: fail at %0.2f ns: %s", $realtime, what);
    end
  endtask

  // reference count
  // Rising clk edges since en and rst_n were last both high. The sequencer
  // must show bias_en after edge 2, drv_en after edge 18 and ready after 26.
  int edges = 0;

  always @(posedge clk or negedge en or negedge rst_n)
    if (!en || !rst_n)
      edges <= 0;
    else if (edges < LAST_STEP)
      edges <= edges + 1;

  function automatic logic [2:0] expected(input int count);
    return {count >= BIAS_EDGE, count >= DRIVER_EDGE, count >= READY_EDGE};
  endfunction

  // cycle checks
  always @(negedge clk)
    if (checking)
      check({bias_en, drv_en, ready} === expected(edges),
            $sformatf("%0d edges after en, outputs %b, expected %b",
                      edges, {bias_en, drv_en, ready}, expected(edges)));

  always @(negedge en or negedge rst_n)
    if (checking) begin
      #(CLEAR_TIME);
      if (!en || !rst_n)
        check({bias_en, drv_en, ready} === 3'b000,
              $sformatf("outputs %b %0.1f ns after en or rst_n fell",
                        {bias_en, drv_en, ready}, CLEAR_TIME));
    end

  always @(posedge dut.gated_clk)
    if (checking)
      check(en === 1'b1, "gated clock edge while en is low");

  // wake-up time and gate biases at ready
  realtime wake_start = 0.0;
  real vgm_settled = 0.0;
  real vga_settled = 0.0;
  real vgm_first = 0.0;
  real vga_first = 0.0;
  logic settled = 1'b0;

  always @(posedge en or posedge rst_n)
    if (en === 1'b1 && rst_n === 1'b1)
      wake_start = $realtime;

  task automatic check_bias(input real main, input real aux, input string when);
    check($abs(main - vgm_settled) <= BIAS_TOLERANCE * vgm_settled,
          $sformatf("%s: vgm %0.4f V against %0.4f V settled", when, main, vgm_settled));
    check($abs(aux - vga_settled) <= BIAS_TOLERANCE * vga_settled,
          $sformatf("%s: vga %0.4f V against %0.4f V settled", when, aux, vga_settled));
  endtask

  always @(posedge ready)
    if (checking) begin
      check($realtime - wake_start <= READY_LIMIT,
            $sformatf("ready %0.1f ns after en", $realtime - wake_start));
      if (settled)
        check_bias(vgm, vga, "at ready");
      else begin
        vgm_first = vgm;
        vga_first = vga;
      end
    end

  // en moves a phase after a rising clk edge
  task automatic set_en(input logic level, input real phase);
    @(posedge clk);
    #(phase);
    en = level;
  endtask

  task automatic wake_up(input real phase);
    set_en(1'b0, phase);
    repeat (2) @(posedge clk);
    set_en(1'b1, phase);
  endtask

  task automatic stop_clock(input logic level);
    if (level)
      @(posedge clk);
    else
      @(negedge clk);
    clock_running = 1'b0;
    #(2 * PERIOD);
  endtask

  initial begin
    #(2_000_000.0);
    $fatal(1, "seq_test: time-out");
  end

  initial begin
    real main_before, aux_before;

    // power-up in reset, from unknown inputs
    #(1.0);
    rst_n = 1'b0;
    en = 1'b0;
    clock_running = 1'b1;
    repeat (3) @(posedge clk);
    #(phase_list[1]);
    rst_n = 1'b1;
    checking = 1'b1;
    repeat (3) @(posedge clk);

    // first wake-up, held until the gate biases settle
    set_en(1'b1, phase_list[0]);
    #(3500.0);
    main_before = vgm;
    aux_before = vga;
    #(500.0);
    vgm_settled = vgm;
    vga_settled = vga;
    settled = 1'b1;
    check(vgm_settled > 0.0 && $abs(vgm_settled - main_before) <= 1e-4 * vgm_settled,
          $sformatf("vgm not settled: %0.5f V then %0.5f V", main_before, vgm_settled));
    check(vga_settled > 0.0 && $abs(vga_settled - aux_before) <= 1e-4 * vga_settled,
          $sformatf("vga not settled: %0.5f V then %0.5f V", aux_before, vga_settled));
    check_bias(vgm_first, vga_first, "at the first ready");

    // en dropped at every step of the count, raised within the same clk phase
    // or after two edges, then a whole wake-up
    for (int step = 0; step <= LAST_STEP; step++)
      for (int long_low = 0; long_low < 2; long_low++) begin
        wake_up(phase_list[step % 4]);
        repeat (step) @(posedge clk);
        #(phase_list[(step + long_low + 1) % 4]);
        en = 1'b0;
        if (long_low) begin
          repeat (2) @(posedge clk);
          #(phase_list[(step + 2) % 4]);
        end else
          #(3.0);
        en = 1'b1;
        repeat (READY_EDGE + 2) @(posedge clk);
      end

    // reset asserted at every step of the count with en held high
    for (int step = 0; step <= LAST_STEP; step++) begin
      wake_up(phase_list[(step + 1) % 4]);
      repeat (step) @(posedge clk);
      #(phase_list[(step + 2) % 4]);
      rst_n = 1'b0;
      repeat (2) @(posedge clk);
      #(phase_list[(step + 3) % 4]);
      rst_n = 1'b1;
      repeat (READY_EDGE + 2) @(posedge clk);
    end

    // reset asserted in power-down
    set_en(1'b0, phase_list[2]);
    repeat (2) @(posedge clk);
    #(phase_list[0]);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(phase_list[3]);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    set_en(1'b1, phase_list[1]);
    repeat (READY_EDGE + 2) @(posedge clk);

    // clock stopped high and low while awake, en falls, clock returns with en
    // low, stops again, and en rises with no clock
    for (int level = 1; level >= 0; level--) begin
      stop_clock(level);
      en = 1'b0;
      #(4 * PERIOD);
      check({bias_en, drv_en, ready} === 3'b000,
            $sformatf("outputs %b with clk stopped and en low", {bias_en, drv_en, ready}));
      clock_running = 1'b1;
      repeat (4) @(posedge clk);

      stop_clock(level);
      en = 1'b1;
      #(4 * PERIOD);
      check({bias_en, drv_en, ready} === 3'b000,
            $sformatf("outputs %b with en high and no clock", {bias_en, drv_en, ready}));
      clock_running = 1'b1;
      wake_start = $realtime;
      repeat (READY_EDGE + 2) @(posedge clk);
    end

    $display("seq_test: %0d checks, %0d failed", checks, failures);
    $display("seq_test.failures = %0d", failures);
    $finish(0);
  end

endmodule
