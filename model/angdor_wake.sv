`timescale 1ns / 1ps

module angdor_wake #(
  parameter real VGM_V = 0.641,
  parameter real VGA_V = 0.5192,
  parameter real DELAY_NS = 92.24,
  parameter real DELAY_GA_NS = 63.93,
  parameter real TAU_GM_NS = 52.15,
  parameter real TAU_GA_NS = 56.06,
  parameter real TAU_DRV_NS = 0.075,
  parameter real STEP_NS = 1.0
) (
  input  logic bias_en,
  input  logic drv_en,
  output real  vgm,
  output real  vga,
  output real  drive
);

  real gate_main = 0.0;
  real gate_aux = 0.0;
  real driver = 0.0;
  real since_enable = 0.0;

  // first-order settling after a start-up delay, sampled every STEP_NS
  always #(STEP_NS) begin
    if (!bias_en) begin
      since_enable = 0.0;
      gate_main = 0.0;
      gate_aux = 0.0;
    end else begin
      since_enable = since_enable + STEP_NS;
      if (since_enable > DELAY_NS)
        gate_main = gate_main + (VGM_V - gate_main) * (1.0 - $exp(-STEP_NS / TAU_GM_NS));
      if (since_enable > DELAY_GA_NS)
        gate_aux = gate_aux + (VGA_V - gate_aux) * (1.0 - $exp(-STEP_NS / TAU_GA_NS));
    end

    if (bias_en && drv_en)
      driver = driver + (1.0 - driver) * (1.0 - $exp(-STEP_NS / TAU_DRV_NS));
    else
      driver = 0.0;
  end

  assign vgm = gate_main;
  assign vga = gate_aux;
  assign drive = driver;

endmodule
