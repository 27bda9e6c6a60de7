`timescale 1ns / 1ps

module angdor_model #(
  parameter real VGM_V = 0.641,
  parameter real VGA_V = 0.5192,
  parameter real DELAY_NS = 92.08,
  parameter real DELAY_GA_NS = 64.07,
  parameter real TAU_GM_NS = 52.32,
  parameter real TAU_GA_NS = 55.9,
  parameter real TAU_DRV_NS = 0.07506,

  parameter real MAIN_SPLIT_GAIN = 0.4949,
  parameter real MAIN_SPLIT_DEG = -47.76,
  parameter real MAIN_DRIVER_GAIN = 3.015,
  parameter real MAIN_DRIVER_DEG = -30.86,
  parameter real MAIN_SWING_V = 1.277,
  parameter real MAIN_SMOOTHNESS = 1.252,
  parameter real AUX_SPLIT_GAIN = 0.3783,
  parameter real AUX_SPLIT_DEG = -137.9,
  parameter real AUX_DRIVER_GAIN = 3.615,
  parameter real AUX_DRIVER_DEG = -31.61,
  parameter real AUX_SWING_V = 1.323,
  parameter real AUX_SMOOTHNESS = 1.475,

  parameter real STAGE_VT_V = 0.5374,
  parameter real STAGE_SLOPE_V = 0.1058,
  parameter real STAGE_EXPONENT = 3.346,
  parameter real STAGE_GAIN = 1.052,
  parameter real STAGE_IMAX_A = 0.0917,
  parameter real STAGE_SHARPNESS = 1.254,
  parameter real STAGE_KNEE_V = 0.3995,
  parameter real STAGE_KNEE_EXPONENT = 0.29,
  parameter real STAGE_LAMBDA = 0.05093,
  parameter real STAGE_RF_GAIN = 0.8595,
  parameter real STAGE_RF_DEG = -39.31,

  parameter real Z_MAIN_MAIN_RE = 292.0,
  parameter real Z_MAIN_MAIN_IM = -1.83,
  parameter real Z_MAIN_AUX_RE = 62.11,
  parameter real Z_MAIN_AUX_IM = -103.5,
  parameter real Z_AUX_MAIN_RE = 62.11,
  parameter real Z_AUX_MAIN_IM = -103.5,
  parameter real Z_AUX_AUX_RE = 36.42,
  parameter real Z_AUX_AUX_IM = -24.04,
  parameter real Z_OUT_MAIN_RE = 29.65,
  parameter real Z_OUT_MAIN_IM = -79.64,
  parameter real Z_OUT_AUX_RE = 22.11,
  parameter real Z_OUT_AUX_IM = -21.32,
  parameter real MAIN_DC_OHM = 4.167,
  parameter real AUX_DC_OHM = 2.343,

  parameter integer ITERATIONS = 2000,
  parameter real TOLERANCE_V = 1e-4
) (
  input  logic bias_en,
  input  logic drv_en,
  input  real  vpa,
  input  real  source_re,
  input  real  source_im,
  output real  out_re,
  output real  out_im,
  output real  pout_w,
  output real  supply_a
);

  localparam real LOAD_OHM = 50.0;

  real vgm;
  real vga;
  real drive;

  angdor_wake #(
    .VGM_V(VGM_V), .VGA_V(VGA_V), .DELAY_NS(DELAY_NS), .DELAY_GA_NS(DELAY_GA_NS),
    .TAU_GM_NS(TAU_GM_NS), .TAU_GA_NS(TAU_GA_NS), .TAU_DRV_NS(TAU_DRV_NS)
  ) wake (
    .bias_en(bias_en), .drv_en(drv_en), .vgm(vgm), .vga(vga), .drive(drive)
  );

  angdor_branch #(
    .SPLIT_GAIN(MAIN_SPLIT_GAIN), .SPLIT_DEG(MAIN_SPLIT_DEG), .DRIVER_GAIN(MAIN_DRIVER_GAIN),
    .DRIVER_DEG(MAIN_DRIVER_DEG), .SWING_V(MAIN_SWING_V), .SMOOTHNESS(MAIN_SMOOTHNESS)
  ) main_branch ();

  angdor_branch #(
    .SPLIT_GAIN(AUX_SPLIT_GAIN), .SPLIT_DEG(AUX_SPLIT_DEG), .DRIVER_GAIN(AUX_DRIVER_GAIN),
    .DRIVER_DEG(AUX_DRIVER_DEG), .SWING_V(AUX_SWING_V), .SMOOTHNESS(AUX_SMOOTHNESS)
  ) aux_branch ();

  angdor_stage #(
    .VT_V(STAGE_VT_V), .SLOPE_V(STAGE_SLOPE_V), .EXPONENT(STAGE_EXPONENT), .GAIN(STAGE_GAIN),
    .IMAX_A(STAGE_IMAX_A), .SHARPNESS(STAGE_SHARPNESS), .KNEE_V(STAGE_KNEE_V),
    .KNEE_EXPONENT(STAGE_KNEE_EXPONENT), .LAMBDA(STAGE_LAMBDA),
    .RF_GAIN(STAGE_RF_GAIN), .RF_DEG(STAGE_RF_DEG)
  ) main_stage ();

  angdor_stage #(
    .VT_V(STAGE_VT_V), .SLOPE_V(STAGE_SLOPE_V), .EXPONENT(STAGE_EXPONENT), .GAIN(STAGE_GAIN),
    .IMAX_A(STAGE_IMAX_A), .SHARPNESS(STAGE_SHARPNESS), .KNEE_V(STAGE_KNEE_V),
    .KNEE_EXPONENT(STAGE_KNEE_EXPONENT), .LAMBDA(STAGE_LAMBDA),
    .RF_GAIN(STAGE_RF_GAIN), .RF_DEG(STAGE_RF_DEG)
  ) aux_stage ();

  angdor_combiner #(
    .MAIN_MAIN_RE(Z_MAIN_MAIN_RE), .MAIN_MAIN_IM(Z_MAIN_MAIN_IM),
    .MAIN_AUX_RE(Z_MAIN_AUX_RE), .MAIN_AUX_IM(Z_MAIN_AUX_IM),
    .AUX_MAIN_RE(Z_AUX_MAIN_RE), .AUX_MAIN_IM(Z_AUX_MAIN_IM),
    .AUX_AUX_RE(Z_AUX_AUX_RE), .AUX_AUX_IM(Z_AUX_AUX_IM),
    .OUT_MAIN_RE(Z_OUT_MAIN_RE), .OUT_MAIN_IM(Z_OUT_MAIN_IM),
    .OUT_AUX_RE(Z_OUT_AUX_RE), .OUT_AUX_IM(Z_OUT_AUX_IM),
    .MAIN_DC_OHM(MAIN_DC_OHM), .AUX_DC_OHM(AUX_DC_OHM), .LOAD_OHM(LOAD_OHM)
  ) combiner ();

  // output phasor and vpa current for one source phasor at the present bias and drive
  task automatic respond(input real supply, input real drive_re, input real drive_im,
                         output real output_re, output real output_im, output real current);
    real gate_main_re, gate_main_im, gate_aux_re, gate_aux_im;
    real drain_main_re, drain_main_im, drain_aux_re, drain_aux_im;
    real next_main_re, next_main_im, next_aux_re, next_aux_im;
    real side_main_re, side_main_im, side_aux_re, side_aux_im;
    real mean_main, mean_aux;
    real step, change, last_change;
    integer n;

    main_branch.gate(drive_re, drive_im, drive, gate_main_re, gate_main_im);
    aux_branch.gate(drive_re, drive_im, drive, gate_aux_re, gate_aux_im);

    // drain swings by damped iteration through the knee
    drain_main_re = 0.0;
    drain_main_im = 0.0;
    drain_aux_re = 0.0;
    drain_aux_im = 0.0;
    mean_main = 0.0;
    mean_aux = 0.0;
    step = 0.5;
    last_change = 1e30;
    for (n = 0; n < ITERATIONS; n = n + 1) begin
      main_stage.cycle(vgm, gate_main_re, gate_main_im, supply - MAIN_DC_OHM * mean_main,
                       drain_main_re, drain_main_im, side_main_re, side_main_im, mean_main);
      aux_stage.cycle(vga, gate_aux_re, gate_aux_im, supply - AUX_DC_OHM * mean_aux,
                      drain_aux_re, drain_aux_im, side_aux_re, side_aux_im, mean_aux);

      // a side pulls its current out of its drain, so the port current is minus the side's
      combiner.combine(-side_main_re, -side_main_im, -side_aux_re, -side_aux_im,
                     next_main_re, next_main_im, next_aux_re, next_aux_im, output_re, output_im);

      change = $sqrt((next_main_re - drain_main_re) ** 2 + (next_main_im - drain_main_im) ** 2
                     + (next_aux_re - drain_aux_re) ** 2 + (next_aux_im - drain_aux_im) ** 2);
      if (change < TOLERANCE_V)
        break;
      if (change > last_change && step > 0.01)
        step = step / 2.0;
      last_change = change;
      drain_main_re = drain_main_re + step * (next_main_re - drain_main_re);
      drain_main_im = drain_main_im + step * (next_main_im - drain_main_im);
      drain_aux_re = drain_aux_re + step * (next_aux_re - drain_aux_re);
      drain_aux_im = drain_aux_im + step * (next_aux_im - drain_aux_im);
    end
    if (n == ITERATIONS)
      $display("angdor_model: drain swings not settled after %0d iterations (%g V left)", ITERATIONS, change);
    current = 2.0 * (mean_main + mean_aux);
  endtask

  always @(vpa, source_re, source_im, vgm, vga, drive) begin : evaluate
    real result_re, result_im, current;
    respond(vpa, source_re, source_im, result_re, result_im, current);
    out_re = result_re;
    out_im = result_im;
    pout_w = (result_re * result_re + result_im * result_im) / (2.0 * LOAD_OHM);
    supply_a = current;
  end

endmodule
