`timescale 1ns / 1ps

module angdor_model #(
  parameter real VGM_V = 0.641,
  parameter real VGA_V = 0.5192,
  parameter real DELAY_NS = 92.24,
  parameter real DELAY_GA_NS = 63.93,
  parameter real TAU_GM_NS = 52.15,
  parameter real TAU_GA_NS = 56.06,
  parameter real TAU_DRV_NS = 0.075,

  parameter real MAIN_SPLIT_GAIN = 0.4851,
  parameter real MAIN_SPLIT_DEG = -48.44,
  parameter real MAIN_DRIVER_GAIN = 3.058,
  parameter real MAIN_DRIVER_DEG = -29.93,
  parameter real MAIN_SWING_V = 1.436,
  parameter real MAIN_SMOOTHNESS = 1.196,
  parameter real MAIN_CLIP_DEG = 6.124,
  parameter real AUX_SPLIT_GAIN = 0.3852,
  parameter real AUX_SPLIT_DEG = -138.6,
  parameter real AUX_DRIVER_GAIN = 3.67,
  parameter real AUX_DRIVER_DEG = -30.67,
  parameter real AUX_SWING_V = 1.413,
  parameter real AUX_SMOOTHNESS = 1.128,
  parameter real AUX_CLIP_DEG = 2.823,

  parameter real STAGE_VT_V = 0.5649,
  parameter real STAGE_SLOPE_V = 0.1069,
  parameter real STAGE_EXPONENT = 3.17,
  parameter real STAGE_GAIN = 1.13,
  parameter real STAGE_IMAX_A = 0.09037,
  parameter real STAGE_SHARPNESS = 1.237,
  parameter real STAGE_KNEE_V = 0.3894,
  parameter real STAGE_KNEE_EXPONENT = 0.3426,
  parameter real STAGE_LAMBDA = 0.05661,
  parameter real MAIN_FEEDBACK_RE_0 = -0.002119,
  parameter real MAIN_FEEDBACK_RE_1 = 0.01414,
  parameter real MAIN_FEEDBACK_RE_2 = -0.004553,
  parameter real MAIN_FEEDBACK_IM_0 = 0.004793,
  parameter real MAIN_FEEDBACK_IM_1 = 0.006925,
  parameter real MAIN_FEEDBACK_IM_2 = -0.002491,
  parameter real MAIN_FEEDBACK_LOW_V = 0.047,
  parameter real MAIN_FEEDBACK_HIGH_V = 1.394,
  parameter real MAIN_CAP_SATURATED_F = 1.603e-12,
  parameter real MAIN_CAP_JUNCTION_V = 0.1108,
  parameter real MAIN_CAP_GRADING = 0.1514,
  parameter real MAIN_CAP_TRIODE_F = 3.761e-12,
  parameter real MAIN_CAP_EDGE_V = 0.6636,
  parameter real MAIN_CAP_WIDTH_V = 0.08397,
  parameter real MAIN_RF_AMPLITUDE_0 = 0.047,
  parameter real MAIN_RF_AMPLITUDE_1 = 0.1869,
  parameter real MAIN_RF_AMPLITUDE_2 = 0.3682,
  parameter real MAIN_RF_AMPLITUDE_3 = 0.5632,
  parameter real MAIN_RF_AMPLITUDE_4 = 0.8166,
  parameter real MAIN_RF_AMPLITUDE_5 = 1.097,
  parameter real MAIN_RF_AMPLITUDE_6 = 1.296,
  parameter real MAIN_RF_AMPLITUDE_7 = 1.394,
  parameter real MAIN_RF_GAIN_0 = 0.9318,
  parameter real MAIN_RF_GAIN_1 = 0.9247,
  parameter real MAIN_RF_GAIN_2 = 0.9249,
  parameter real MAIN_RF_GAIN_3 = 0.9175,
  parameter real MAIN_RF_GAIN_4 = 0.9182,
  parameter real MAIN_RF_GAIN_5 = 0.9409,
  parameter real MAIN_RF_GAIN_6 = 0.9701,
  parameter real MAIN_RF_GAIN_7 = 1.013,
  parameter real MAIN_RF_DEG_0 = -39.65,
  parameter real MAIN_RF_DEG_1 = -34.84,
  parameter real MAIN_RF_DEG_2 = -28.11,
  parameter real MAIN_RF_DEG_3 = -24.59,
  parameter real MAIN_RF_DEG_4 = -23.22,
  parameter real MAIN_RF_DEG_5 = -23,
  parameter real MAIN_RF_DEG_6 = -23.33,
  parameter real MAIN_RF_DEG_7 = -23.59,
  parameter real AUX_FEEDBACK_RE_0 = 0.001775,
  parameter real AUX_FEEDBACK_RE_1 = -0.007876,
  parameter real AUX_FEEDBACK_RE_2 = 0.009049,
  parameter real AUX_FEEDBACK_IM_0 = 0.005563,
  parameter real AUX_FEEDBACK_IM_1 = 0.007581,
  parameter real AUX_FEEDBACK_IM_2 = -0.004866,
  parameter real AUX_FEEDBACK_LOW_V = 0.04479,
  parameter real AUX_FEEDBACK_HIGH_V = 1.348,
  parameter real AUX_CAP_SATURATED_F = 1.947e-12,
  parameter real AUX_CAP_JUNCTION_V = 0.01123,
  parameter real AUX_CAP_GRADING = 0.08179,
  parameter real AUX_CAP_TRIODE_F = 3.578e-12,
  parameter real AUX_CAP_EDGE_V = 0.6674,
  parameter real AUX_CAP_WIDTH_V = 0.08122,
  parameter real AUX_RF_AMPLITUDE_0 = 0.04479,
  parameter real AUX_RF_AMPLITUDE_1 = 0.1761,
  parameter real AUX_RF_AMPLITUDE_2 = 0.3419,
  parameter real AUX_RF_AMPLITUDE_3 = 0.5236,
  parameter real AUX_RF_AMPLITUDE_4 = 0.7728,
  parameter real AUX_RF_AMPLITUDE_5 = 1.061,
  parameter real AUX_RF_AMPLITUDE_6 = 1.258,
  parameter real AUX_RF_AMPLITUDE_7 = 1.348,
  parameter real AUX_RF_GAIN_0 = 0.2514,
  parameter real AUX_RF_GAIN_1 = 0.5153,
  parameter real AUX_RF_GAIN_2 = 0.8146,
  parameter real AUX_RF_GAIN_3 = 0.8901,
  parameter real AUX_RF_GAIN_4 = 0.9028,
  parameter real AUX_RF_GAIN_5 = 0.9034,
  parameter real AUX_RF_GAIN_6 = 0.9325,
  parameter real AUX_RF_GAIN_7 = 0.9842,
  parameter real AUX_RF_DEG_0 = -127.6,
  parameter real AUX_RF_DEG_1 = -103.6,
  parameter real AUX_RF_DEG_2 = -63.14,
  parameter real AUX_RF_DEG_3 = -39.52,
  parameter real AUX_RF_DEG_4 = -29.26,
  parameter real AUX_RF_DEG_5 = -27.11,
  parameter real AUX_RF_DEG_6 = -28.5,
  parameter real AUX_RF_DEG_7 = -29.92,

  parameter real Z_MAIN_MAIN_RE = 292,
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

  parameter integer ITERATIONS = 50,
  parameter integer RAMP_STEPS = 16,
  parameter real TOLERANCE_V = 1e-7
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
    .DRIVER_DEG(MAIN_DRIVER_DEG), .SWING_V(MAIN_SWING_V), .SMOOTHNESS(MAIN_SMOOTHNESS),
    .CLIP_DEG(MAIN_CLIP_DEG)
  ) main_branch ();

  angdor_branch #(
    .SPLIT_GAIN(AUX_SPLIT_GAIN), .SPLIT_DEG(AUX_SPLIT_DEG), .DRIVER_GAIN(AUX_DRIVER_GAIN),
    .DRIVER_DEG(AUX_DRIVER_DEG), .SWING_V(AUX_SWING_V), .SMOOTHNESS(AUX_SMOOTHNESS),
    .CLIP_DEG(AUX_CLIP_DEG)
  ) aux_branch ();

  angdor_stage #(
    .VT_V(STAGE_VT_V), .SLOPE_V(STAGE_SLOPE_V), .EXPONENT(STAGE_EXPONENT), .GAIN(STAGE_GAIN),
    .IMAX_A(STAGE_IMAX_A), .SHARPNESS(STAGE_SHARPNESS), .KNEE_V(STAGE_KNEE_V),
    .KNEE_EXPONENT(STAGE_KNEE_EXPONENT), .LAMBDA(STAGE_LAMBDA),
    .RF_AMPLITUDE_0(MAIN_RF_AMPLITUDE_0), .RF_AMPLITUDE_1(MAIN_RF_AMPLITUDE_1), .RF_AMPLITUDE_2(MAIN_RF_AMPLITUDE_2), .RF_AMPLITUDE_3(MAIN_RF_AMPLITUDE_3),
    .RF_AMPLITUDE_4(MAIN_RF_AMPLITUDE_4), .RF_AMPLITUDE_5(MAIN_RF_AMPLITUDE_5), .RF_AMPLITUDE_6(MAIN_RF_AMPLITUDE_6), .RF_AMPLITUDE_7(MAIN_RF_AMPLITUDE_7),
    .RF_GAIN_0(MAIN_RF_GAIN_0), .RF_GAIN_1(MAIN_RF_GAIN_1), .RF_GAIN_2(MAIN_RF_GAIN_2), .RF_GAIN_3(MAIN_RF_GAIN_3),
    .RF_GAIN_4(MAIN_RF_GAIN_4), .RF_GAIN_5(MAIN_RF_GAIN_5), .RF_GAIN_6(MAIN_RF_GAIN_6), .RF_GAIN_7(MAIN_RF_GAIN_7),
    .RF_DEG_0(MAIN_RF_DEG_0), .RF_DEG_1(MAIN_RF_DEG_1), .RF_DEG_2(MAIN_RF_DEG_2), .RF_DEG_3(MAIN_RF_DEG_3),
    .RF_DEG_4(MAIN_RF_DEG_4), .RF_DEG_5(MAIN_RF_DEG_5), .RF_DEG_6(MAIN_RF_DEG_6), .RF_DEG_7(MAIN_RF_DEG_7),
    .FEEDBACK_RE_0(MAIN_FEEDBACK_RE_0), .FEEDBACK_RE_1(MAIN_FEEDBACK_RE_1), .FEEDBACK_RE_2(MAIN_FEEDBACK_RE_2),
    .FEEDBACK_IM_0(MAIN_FEEDBACK_IM_0), .FEEDBACK_IM_1(MAIN_FEEDBACK_IM_1), .FEEDBACK_IM_2(MAIN_FEEDBACK_IM_2),
    .FEEDBACK_LOW_V(MAIN_FEEDBACK_LOW_V), .FEEDBACK_HIGH_V(MAIN_FEEDBACK_HIGH_V),
    .CAP_SATURATED_F(MAIN_CAP_SATURATED_F), .CAP_JUNCTION_V(MAIN_CAP_JUNCTION_V), .CAP_GRADING(MAIN_CAP_GRADING),
    .CAP_TRIODE_F(MAIN_CAP_TRIODE_F), .CAP_EDGE_V(MAIN_CAP_EDGE_V), .CAP_WIDTH_V(MAIN_CAP_WIDTH_V)
  ) main_stage ();

  angdor_stage #(
    .VT_V(STAGE_VT_V), .SLOPE_V(STAGE_SLOPE_V), .EXPONENT(STAGE_EXPONENT), .GAIN(STAGE_GAIN),
    .IMAX_A(STAGE_IMAX_A), .SHARPNESS(STAGE_SHARPNESS), .KNEE_V(STAGE_KNEE_V),
    .KNEE_EXPONENT(STAGE_KNEE_EXPONENT), .LAMBDA(STAGE_LAMBDA),
    .RF_AMPLITUDE_0(AUX_RF_AMPLITUDE_0), .RF_AMPLITUDE_1(AUX_RF_AMPLITUDE_1), .RF_AMPLITUDE_2(AUX_RF_AMPLITUDE_2), .RF_AMPLITUDE_3(AUX_RF_AMPLITUDE_3),
    .RF_AMPLITUDE_4(AUX_RF_AMPLITUDE_4), .RF_AMPLITUDE_5(AUX_RF_AMPLITUDE_5), .RF_AMPLITUDE_6(AUX_RF_AMPLITUDE_6), .RF_AMPLITUDE_7(AUX_RF_AMPLITUDE_7),
    .RF_GAIN_0(AUX_RF_GAIN_0), .RF_GAIN_1(AUX_RF_GAIN_1), .RF_GAIN_2(AUX_RF_GAIN_2), .RF_GAIN_3(AUX_RF_GAIN_3),
    .RF_GAIN_4(AUX_RF_GAIN_4), .RF_GAIN_5(AUX_RF_GAIN_5), .RF_GAIN_6(AUX_RF_GAIN_6), .RF_GAIN_7(AUX_RF_GAIN_7),
    .RF_DEG_0(AUX_RF_DEG_0), .RF_DEG_1(AUX_RF_DEG_1), .RF_DEG_2(AUX_RF_DEG_2), .RF_DEG_3(AUX_RF_DEG_3),
    .RF_DEG_4(AUX_RF_DEG_4), .RF_DEG_5(AUX_RF_DEG_5), .RF_DEG_6(AUX_RF_DEG_6), .RF_DEG_7(AUX_RF_DEG_7),
    .FEEDBACK_RE_0(AUX_FEEDBACK_RE_0), .FEEDBACK_RE_1(AUX_FEEDBACK_RE_1), .FEEDBACK_RE_2(AUX_FEEDBACK_RE_2),
    .FEEDBACK_IM_0(AUX_FEEDBACK_IM_0), .FEEDBACK_IM_1(AUX_FEEDBACK_IM_1), .FEEDBACK_IM_2(AUX_FEEDBACK_IM_2),
    .FEEDBACK_LOW_V(AUX_FEEDBACK_LOW_V), .FEEDBACK_HIGH_V(AUX_FEEDBACK_HIGH_V),
    .CAP_SATURATED_F(AUX_CAP_SATURATED_F), .CAP_JUNCTION_V(AUX_CAP_JUNCTION_V), .CAP_GRADING(AUX_CAP_GRADING),
    .CAP_TRIODE_F(AUX_CAP_TRIODE_F), .CAP_EDGE_V(AUX_CAP_EDGE_V), .CAP_WIDTH_V(AUX_CAP_WIDTH_V)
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

  // Operating point: drain phasors of main and aux, then the mean current of a side of each.
  // Icarus passes no arrays to tasks, so the solver works on these module arrays.
  real point [0:5];
  real trial [0:5];
  real probe [0:5];
  real delta [0:5];
  real error [0:5];
  real trial_error [0:5];
  real probe_error [0:5];
  real jacobian [0:41];
  real state [0:5];
  real gate_main_re, gate_main_im, gate_aux_re, gate_aux_im;
  real scale = 1.0;

  initial
    for (int i = 0; i < 6; i++)
      state[i] = 0.0;

  // residual of x in volts, the means scaled by 100 ohm, for the gates at scale of their drive
  task automatic residual(input real supply, input real x0, input real x1, input real x2, input real x3,
                          input real x4, input real x5, output real f0, output real f1, output real f2,
                          output real f3, output real f4, output real f5,
                          output real output_re, output real output_im);
    real side_main_re, side_main_im, side_aux_re, side_aux_im;
    real mean_main, mean_aux;
    real next_main_re, next_main_im, next_aux_re, next_aux_im;

    main_stage.cycle(vgm, scale * gate_main_re, scale * gate_main_im, supply - MAIN_DC_OHM * x4,
                     x0, x1, side_main_re, side_main_im, mean_main);
    aux_stage.cycle(vga, scale * gate_aux_re, scale * gate_aux_im, supply - AUX_DC_OHM * x5,
                    x2, x3, side_aux_re, side_aux_im, mean_aux);

    // a side pulls its current out of its drain, so the port current is minus the side's
    combiner.combine(-side_main_re, -side_main_im, -side_aux_re, -side_aux_im,
                     next_main_re, next_main_im, next_aux_re, next_aux_im, output_re, output_im);
    f0 = x0 - next_main_re;
    f1 = x1 - next_main_im;
    f2 = x2 - next_aux_re;
    f3 = x3 - next_aux_im;
    f4 = 100.0 * (x4 - mean_main);
    f5 = 100.0 * (x5 - mean_aux);
  endtask

  task automatic evaluate_point(input real supply, output real norm);
    real output_re, output_im;
    residual(supply, point[0], point[1], point[2], point[3], point[4], point[5],
             error[0], error[1], error[2], error[3], error[4], error[5], output_re, output_im);
    norm = 0.0;
    for (int i = 0; i < 6; i++)
      norm = norm + error[i] * error[i];
    norm = $sqrt(norm);
  endtask

  // Newton steps with a numerical jacobian, halved while they do not lower the residual
  task automatic newton(input real supply, output logic converged);
    real output_re, output_im, norm, trial_norm, step, pivot, factor, held;
    int best;

    converged = 1'b0;
    evaluate_point(supply, norm);
    for (int n = 0; n < ITERATIONS; n++) begin
      if (norm < TOLERANCE_V)
        break;

      for (int j = 0; j < 6; j++) begin
        for (int i = 0; i < 6; i++)
          probe[i] = point[i];
        probe[j] = point[j] + (j < 4 ? 1e-5 : 1e-7);
        residual(supply, probe[0], probe[1], probe[2], probe[3], probe[4], probe[5],
                 probe_error[0], probe_error[1], probe_error[2], probe_error[3], probe_error[4],
                 probe_error[5], output_re, output_im);
        for (int i = 0; i < 6; i++)
          jacobian[7 * i + j] = (probe_error[i] - error[i]) / (probe[j] - point[j]);
      end
      for (int i = 0; i < 6; i++)
        jacobian[7 * i + 6] = -error[i];

      // gaussian elimination with partial pivoting
      for (int k = 0; k < 6; k++) begin
        best = k;
        for (int row = k + 1; row < 6; row++)
          if ($abs(jacobian[7 * row + k]) > $abs(jacobian[7 * best + k]))
            best = row;
        for (int j = 0; j < 7; j++) begin
          held = jacobian[7 * k + j];
          jacobian[7 * k + j] = jacobian[7 * best + j];
          jacobian[7 * best + j] = held;
        end
        pivot = jacobian[7 * k + k];
        if ($abs(pivot) < 1e-15)
          return;
        for (int row = k + 1; row < 6; row++) begin
          factor = jacobian[7 * row + k] / pivot;
          for (int j = k; j < 7; j++)
            jacobian[7 * row + j] = jacobian[7 * row + j] - factor * jacobian[7 * k + j];
        end
      end
      for (int k = 5; k >= 0; k--) begin
        delta[k] = jacobian[7 * k + 6];
        for (int j = k + 1; j < 6; j++)
          delta[k] = delta[k] - jacobian[7 * k + j] * delta[j];
        delta[k] = delta[k] / jacobian[7 * k + k];
      end

      step = 1.0;
      do begin
        for (int i = 0; i < 6; i++)
          trial[i] = point[i] + step * delta[i];
        residual(supply, trial[0], trial[1], trial[2], trial[3], trial[4], trial[5],
                 trial_error[0], trial_error[1], trial_error[2], trial_error[3], trial_error[4],
                 trial_error[5], output_re, output_im);
        trial_norm = 0.0;
        for (int i = 0; i < 6; i++)
          trial_norm = trial_norm + trial_error[i] * trial_error[i];
        trial_norm = $sqrt(trial_norm);
        step = step / 2.0;
      end while (trial_norm >= norm && step > 1e-3);
      for (int i = 0; i < 6; i++) begin
        point[i] = trial[i];
        error[i] = trial_error[i];
      end
      norm = trial_norm;
    end
    converged = norm < TOLERANCE_V;
  endtask

  // output phasor and vpa current for one source phasor at the present bias and drive
  task automatic respond(input real supply, input real drive_re, input real drive_im,
                         output real output_re, output real output_im, output real current);
    logic converged;

    main_branch.gate(drive_re, drive_im, drive, gate_main_re, gate_main_im);
    aux_branch.gate(drive_re, drive_im, drive, gate_aux_re, gate_aux_im);

    // from the last solution, else up from no drive in steps
    scale = 1.0;
    for (int i = 0; i < 6; i++)
      point[i] = state[i];
    newton(supply, converged);
    if (!converged) begin
      for (int i = 0; i < 6; i++)
        point[i] = 0.0;
      for (int k = 1; k <= RAMP_STEPS; k++) begin
        scale = 1.0 * k / RAMP_STEPS;
        newton(supply, converged);
      end
    end
    if (!converged)
      $display("angdor_model: drain swings not solved at a source of %g V", $sqrt(drive_re ** 2 + drive_im ** 2));
    for (int i = 0; i < 6; i++)
      state[i] = point[i];

    scale = 1.0;
    residual(supply, point[0], point[1], point[2], point[3], point[4], point[5],
             error[0], error[1], error[2], error[3], error[4], error[5], output_re, output_im);
    current = 2.0 * (point[4] + point[5]);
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
