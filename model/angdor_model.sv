`timescale 1ns / 1ps

module angdor_model #(
  parameter real VGM_V = 0.6495,
  parameter real VGA_V = 0.5192,
  parameter real DELAY_NS = 90.13,
  parameter real DELAY_GA_NS = 67.85,
  parameter real TAU_GM_NS = 58.06,
  parameter real TAU_GA_NS = 51.87,
  parameter real TAU_DRV_NS = 0.8536,

  parameter real MAIN_BRANCH_SOURCE_V_0 = 0.03166,
  parameter real MAIN_BRANCH_SOURCE_V_1 = 0.126,
  parameter real MAIN_BRANCH_SOURCE_V_2 = 0.2515,
  parameter real MAIN_BRANCH_SOURCE_V_3 = 0.3985,
  parameter real MAIN_BRANCH_SOURCE_V_4 = 0.6319,
  parameter real MAIN_BRANCH_SOURCE_V_5 = 1.002,
  parameter real MAIN_BRANCH_SOURCE_V_6 = 1.588,
  parameter real MAIN_BRANCH_SOURCE_V_7 = 3.167,
  parameter real MAIN_BRANCH_GAIN_0 = 1.358,
  parameter real MAIN_BRANCH_GAIN_1 = 1.356,
  parameter real MAIN_BRANCH_GAIN_2 = 1.344,
  parameter real MAIN_BRANCH_GAIN_3 = 1.307,
  parameter real MAIN_BRANCH_GAIN_4 = 1.212,
  parameter real MAIN_BRANCH_GAIN_5 = 1.045,
  parameter real MAIN_BRANCH_GAIN_6 = 0.8036,
  parameter real MAIN_BRANCH_GAIN_7 = 0.4401,
  parameter real MAIN_BRANCH_DEG_0 = 3.788,
  parameter real MAIN_BRANCH_DEG_1 = 3.911,
  parameter real MAIN_BRANCH_DEG_2 = 4.04,
  parameter real MAIN_BRANCH_DEG_3 = 4.136,
  parameter real MAIN_BRANCH_DEG_4 = 4.265,
  parameter real MAIN_BRANCH_DEG_5 = 4.544,
  parameter real MAIN_BRANCH_DEG_6 = 5.977,
  parameter real MAIN_BRANCH_DEG_7 = 8.889,

  parameter real AUX_BRANCH_SOURCE_V_0 = 0.03166,
  parameter real AUX_BRANCH_SOURCE_V_1 = 0.126,
  parameter real AUX_BRANCH_SOURCE_V_2 = 0.2515,
  parameter real AUX_BRANCH_SOURCE_V_3 = 0.3985,
  parameter real AUX_BRANCH_SOURCE_V_4 = 0.6319,
  parameter real AUX_BRANCH_SOURCE_V_5 = 1.002,
  parameter real AUX_BRANCH_SOURCE_V_6 = 1.588,
  parameter real AUX_BRANCH_SOURCE_V_7 = 3.167,
  parameter real AUX_BRANCH_GAIN_0 = 1.475,
  parameter real AUX_BRANCH_GAIN_1 = 1.454,
  parameter real AUX_BRANCH_GAIN_2 = 1.412,
  parameter real AUX_BRANCH_GAIN_3 = 1.357,
  parameter real AUX_BRANCH_GAIN_4 = 1.247,
  parameter real AUX_BRANCH_GAIN_5 = 1.069,
  parameter real AUX_BRANCH_GAIN_6 = 0.8196,
  parameter real AUX_BRANCH_GAIN_7 = 0.4475,
  parameter real AUX_BRANCH_DEG_0 = -82.2,
  parameter real AUX_BRANCH_DEG_1 = -82.27,
  parameter real AUX_BRANCH_DEG_2 = -82.85,
  parameter real AUX_BRANCH_DEG_3 = -83.42,
  parameter real AUX_BRANCH_DEG_4 = -83.86,
  parameter real AUX_BRANCH_DEG_5 = -83.99,
  parameter real AUX_BRANCH_DEG_6 = -82.86,
  parameter real AUX_BRANCH_DEG_7 = -80.11,

  parameter real STAGE_VT_V = 0.5649,
  parameter real STAGE_SLOPE_V = 0.1069,
  parameter real STAGE_EXPONENT = 3.17,
  parameter real STAGE_GAIN = 1.13,
  parameter real STAGE_IMAX_A = 0.09037,
  parameter real STAGE_SHARPNESS = 1.237,
  parameter real STAGE_KNEE_V = 0.3894,
  parameter real STAGE_KNEE_EXPONENT = 0.3426,
  parameter real STAGE_LAMBDA = 0.05661,
  parameter real MAIN_FEEDBACK_RE_0 = -0.002122,
  parameter real MAIN_FEEDBACK_RE_1 = 0.014,
  parameter real MAIN_FEEDBACK_RE_2 = -0.004763,
  parameter real MAIN_FEEDBACK_IM_0 = 0.004781,
  parameter real MAIN_FEEDBACK_IM_1 = 0.00645,
  parameter real MAIN_FEEDBACK_IM_2 = -0.001657,
  parameter real MAIN_FEEDBACK_LOW_V = 0.043,
  parameter real MAIN_FEEDBACK_HIGH_V = 1.393,
  parameter real MAIN_ADMITTANCE_G_1 = -0.000439,
  parameter real MAIN_ADMITTANCE_G_2 = 0.0004901,
  parameter real MAIN_ADMITTANCE_B_1 = 0.0007254,
  parameter real MAIN_ADMITTANCE_B_2 = -0.0007768,
  parameter real MAIN_ADMITTANCE_HIGH_V = 1.351,
  parameter real MAIN_CAP_SATURATED_F = 1.776e-12,
  parameter real MAIN_CAP_JUNCTION_V = 0.04587,
  parameter real MAIN_CAP_GRADING = 0.07889,
  parameter real MAIN_CAP_TRIODE_F = 3.101e-12,
  parameter real MAIN_CAP_EDGE_V = 0.6569,
  parameter real MAIN_CAP_WIDTH_V = 0.08776,
  parameter real MAIN_RF_AMPLITUDE_0 = 0.043,
  parameter real MAIN_RF_AMPLITUDE_1 = 0.1709,
  parameter real MAIN_RF_AMPLITUDE_2 = 0.3379,
  parameter real MAIN_RF_AMPLITUDE_3 = 0.5207,
  parameter real MAIN_RF_AMPLITUDE_4 = 0.7659,
  parameter real MAIN_RF_AMPLITUDE_5 = 1.047,
  parameter real MAIN_RF_AMPLITUDE_6 = 1.276,
  parameter real MAIN_RF_AMPLITUDE_7 = 1.393,
  parameter real MAIN_RF_GAIN_0 = 0.963,
  parameter real MAIN_RF_GAIN_1 = 0.9521,
  parameter real MAIN_RF_GAIN_2 = 0.9456,
  parameter real MAIN_RF_GAIN_3 = 0.9359,
  parameter real MAIN_RF_GAIN_4 = 0.9344,
  parameter real MAIN_RF_GAIN_5 = 0.9567,
  parameter real MAIN_RF_GAIN_6 = 0.9843,
  parameter real MAIN_RF_GAIN_7 = 1.032,
  parameter real MAIN_RF_DEG_0 = -29.77,
  parameter real MAIN_RF_DEG_1 = -26.43,
  parameter real MAIN_RF_DEG_2 = -20.98,
  parameter real MAIN_RF_DEG_3 = -17.7,
  parameter real MAIN_RF_DEG_4 = -16.27,
  parameter real MAIN_RF_DEG_5 = -16.01,
  parameter real MAIN_RF_DEG_6 = -16.17,
  parameter real MAIN_RF_DEG_7 = -16.57,
  parameter real AUX_FEEDBACK_RE_0 = 0.0009386,
  parameter real AUX_FEEDBACK_RE_1 = -0.006065,
  parameter real AUX_FEEDBACK_RE_2 = 0.007382,
  parameter real AUX_FEEDBACK_IM_0 = 0.00667,
  parameter real AUX_FEEDBACK_IM_1 = 0.001495,
  parameter real AUX_FEEDBACK_IM_2 = -0.0005382,
  parameter real AUX_FEEDBACK_LOW_V = 0.04668,
  parameter real AUX_FEEDBACK_HIGH_V = 1.417,
  parameter real AUX_ADMITTANCE_G_1 = -0.001932,
  parameter real AUX_ADMITTANCE_G_2 = 0.001228,
  parameter real AUX_ADMITTANCE_B_1 = -0.00204,
  parameter real AUX_ADMITTANCE_B_2 = 0.0004063,
  parameter real AUX_ADMITTANCE_HIGH_V = 1.388,
  parameter real AUX_CAP_SATURATED_F = 1.802e-12,
  parameter real AUX_CAP_JUNCTION_V = 0.006968,
  parameter real AUX_CAP_GRADING = 0.07742,
  parameter real AUX_CAP_TRIODE_F = 3.254e-12,
  parameter real AUX_CAP_EDGE_V = 0.6534,
  parameter real AUX_CAP_WIDTH_V = 0.08187,
  parameter real AUX_RF_AMPLITUDE_0 = 0.04668,
  parameter real AUX_RF_AMPLITUDE_1 = 0.1832,
  parameter real AUX_RF_AMPLITUDE_2 = 0.355,
  parameter real AUX_RF_AMPLITUDE_3 = 0.5409,
  parameter real AUX_RF_AMPLITUDE_4 = 0.7883,
  parameter real AUX_RF_AMPLITUDE_5 = 1.071,
  parameter real AUX_RF_AMPLITUDE_6 = 1.301,
  parameter real AUX_RF_AMPLITUDE_7 = 1.417,
  parameter real AUX_RF_GAIN_0 = 0.2596,
  parameter real AUX_RF_GAIN_1 = 0.5521,
  parameter real AUX_RF_GAIN_2 = 0.8425,
  parameter real AUX_RF_GAIN_3 = 0.9061,
  parameter real AUX_RF_GAIN_4 = 0.9111,
  parameter real AUX_RF_GAIN_5 = 0.9077,
  parameter real AUX_RF_GAIN_6 = 0.9393,
  parameter real AUX_RF_GAIN_7 = 1.003,
  parameter real AUX_RF_DEG_0 = -122.4,
  parameter real AUX_RF_DEG_1 = -96.11,
  parameter real AUX_RF_DEG_2 = -54.37,
  parameter real AUX_RF_DEG_3 = -32.26,
  parameter real AUX_RF_DEG_4 = -23.22,
  parameter real AUX_RF_DEG_5 = -21.17,
  parameter real AUX_RF_DEG_6 = -21.53,
  parameter real AUX_RF_DEG_7 = -22.29,

  parameter real Z_MAIN_MAIN_RE = 289.1,
  parameter real Z_MAIN_MAIN_IM = 3.022,
  parameter real Z_MAIN_AUX_RE = 63.28,
  parameter real Z_MAIN_AUX_IM = -101.5,
  parameter real Z_AUX_MAIN_RE = 63.28,
  parameter real Z_AUX_MAIN_IM = -101.5,
  parameter real Z_AUX_AUX_RE = 37.42,
  parameter real Z_AUX_AUX_IM = -24.02,
  parameter real Z_OUT_MAIN_RE = 30.71,
  parameter real Z_OUT_MAIN_IM = -78.4,
  parameter real Z_OUT_AUX_RE = 22.8,
  parameter real Z_OUT_AUX_IM = -21.44,
  parameter real Z2_MAIN_MAIN_RE = 6.359,
  parameter real Z2_MAIN_MAIN_IM = 22.35,
  parameter real Z2_MAIN_AUX_RE = 0.05206,
  parameter real Z2_MAIN_AUX_IM = -0.2163,
  parameter real Z2_AUX_MAIN_RE = -0.0725,
  parameter real Z2_AUX_MAIN_IM = -0.1849,
  parameter real Z2_AUX_AUX_RE = 3.167,
  parameter real Z2_AUX_AUX_IM = 11.36,
  parameter real Z3_MAIN_MAIN_RE = -0.3869,
  parameter real Z3_MAIN_MAIN_IM = -16.44,
  parameter real Z3_MAIN_AUX_RE = -0.1024,
  parameter real Z3_MAIN_AUX_IM = 0.5512,
  parameter real Z3_AUX_MAIN_RE = -0.1024,
  parameter real Z3_AUX_MAIN_IM = 0.5512,
  parameter real Z3_AUX_AUX_RE = 1.027,
  parameter real Z3_AUX_AUX_IM = -7.63,
  parameter real Z4_MAIN_MAIN_RE = 318,
  parameter real Z4_MAIN_MAIN_IM = 136.8,
  parameter real Z4_MAIN_AUX_RE = -21.56,
  parameter real Z4_MAIN_AUX_IM = -11.95,
  parameter real Z4_AUX_MAIN_RE = -22.98,
  parameter real Z4_AUX_MAIN_IM = -3.812,
  parameter real Z4_AUX_AUX_RE = 15.33,
  parameter real Z4_AUX_AUX_IM = 40.61,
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
  localparam integer HIGHEST = 4;
  localparam integer UNKNOWNS = 6 + 4 * (HIGHEST - 1);
  localparam integer COLUMNS = UNKNOWNS + 1;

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
    .SOURCE_V_0(MAIN_BRANCH_SOURCE_V_0), .SOURCE_V_1(MAIN_BRANCH_SOURCE_V_1), .SOURCE_V_2(MAIN_BRANCH_SOURCE_V_2), .SOURCE_V_3(MAIN_BRANCH_SOURCE_V_3),
    .SOURCE_V_4(MAIN_BRANCH_SOURCE_V_4), .SOURCE_V_5(MAIN_BRANCH_SOURCE_V_5), .SOURCE_V_6(MAIN_BRANCH_SOURCE_V_6), .SOURCE_V_7(MAIN_BRANCH_SOURCE_V_7),
    .GAIN_0(MAIN_BRANCH_GAIN_0), .GAIN_1(MAIN_BRANCH_GAIN_1), .GAIN_2(MAIN_BRANCH_GAIN_2), .GAIN_3(MAIN_BRANCH_GAIN_3),
    .GAIN_4(MAIN_BRANCH_GAIN_4), .GAIN_5(MAIN_BRANCH_GAIN_5), .GAIN_6(MAIN_BRANCH_GAIN_6), .GAIN_7(MAIN_BRANCH_GAIN_7),
    .DEG_0(MAIN_BRANCH_DEG_0), .DEG_1(MAIN_BRANCH_DEG_1), .DEG_2(MAIN_BRANCH_DEG_2), .DEG_3(MAIN_BRANCH_DEG_3),
    .DEG_4(MAIN_BRANCH_DEG_4), .DEG_5(MAIN_BRANCH_DEG_5), .DEG_6(MAIN_BRANCH_DEG_6), .DEG_7(MAIN_BRANCH_DEG_7)
  ) main_branch ();

  angdor_branch #(
    .SOURCE_V_0(AUX_BRANCH_SOURCE_V_0), .SOURCE_V_1(AUX_BRANCH_SOURCE_V_1), .SOURCE_V_2(AUX_BRANCH_SOURCE_V_2), .SOURCE_V_3(AUX_BRANCH_SOURCE_V_3),
    .SOURCE_V_4(AUX_BRANCH_SOURCE_V_4), .SOURCE_V_5(AUX_BRANCH_SOURCE_V_5), .SOURCE_V_6(AUX_BRANCH_SOURCE_V_6), .SOURCE_V_7(AUX_BRANCH_SOURCE_V_7),
    .GAIN_0(AUX_BRANCH_GAIN_0), .GAIN_1(AUX_BRANCH_GAIN_1), .GAIN_2(AUX_BRANCH_GAIN_2), .GAIN_3(AUX_BRANCH_GAIN_3),
    .GAIN_4(AUX_BRANCH_GAIN_4), .GAIN_5(AUX_BRANCH_GAIN_5), .GAIN_6(AUX_BRANCH_GAIN_6), .GAIN_7(AUX_BRANCH_GAIN_7),
    .DEG_0(AUX_BRANCH_DEG_0), .DEG_1(AUX_BRANCH_DEG_1), .DEG_2(AUX_BRANCH_DEG_2), .DEG_3(AUX_BRANCH_DEG_3),
    .DEG_4(AUX_BRANCH_DEG_4), .DEG_5(AUX_BRANCH_DEG_5), .DEG_6(AUX_BRANCH_DEG_6), .DEG_7(AUX_BRANCH_DEG_7)
  ) aux_branch ();

  angdor_stage #(
    .HIGHEST(HIGHEST), .VT_V(STAGE_VT_V), .SLOPE_V(STAGE_SLOPE_V), .EXPONENT(STAGE_EXPONENT), .GAIN(STAGE_GAIN),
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
    .ADMITTANCE_G_1(MAIN_ADMITTANCE_G_1), .ADMITTANCE_G_2(MAIN_ADMITTANCE_G_2), .ADMITTANCE_B_1(MAIN_ADMITTANCE_B_1),
    .ADMITTANCE_B_2(MAIN_ADMITTANCE_B_2), .ADMITTANCE_HIGH_V(MAIN_ADMITTANCE_HIGH_V),
    .CAP_SATURATED_F(MAIN_CAP_SATURATED_F), .CAP_JUNCTION_V(MAIN_CAP_JUNCTION_V), .CAP_GRADING(MAIN_CAP_GRADING),
    .CAP_TRIODE_F(MAIN_CAP_TRIODE_F), .CAP_EDGE_V(MAIN_CAP_EDGE_V), .CAP_WIDTH_V(MAIN_CAP_WIDTH_V)
  ) main_stage ();

  angdor_stage #(
    .HIGHEST(HIGHEST), .VT_V(STAGE_VT_V), .SLOPE_V(STAGE_SLOPE_V), .EXPONENT(STAGE_EXPONENT), .GAIN(STAGE_GAIN),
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
    .ADMITTANCE_G_1(AUX_ADMITTANCE_G_1), .ADMITTANCE_G_2(AUX_ADMITTANCE_G_2), .ADMITTANCE_B_1(AUX_ADMITTANCE_B_1),
    .ADMITTANCE_B_2(AUX_ADMITTANCE_B_2), .ADMITTANCE_HIGH_V(AUX_ADMITTANCE_HIGH_V),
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
    .MAIN_MAIN_2_RE(Z2_MAIN_MAIN_RE), .MAIN_MAIN_2_IM(Z2_MAIN_MAIN_IM), .MAIN_AUX_2_RE(Z2_MAIN_AUX_RE), .MAIN_AUX_2_IM(Z2_MAIN_AUX_IM),
    .AUX_MAIN_2_RE(Z2_AUX_MAIN_RE), .AUX_MAIN_2_IM(Z2_AUX_MAIN_IM), .AUX_AUX_2_RE(Z2_AUX_AUX_RE), .AUX_AUX_2_IM(Z2_AUX_AUX_IM),
    .MAIN_MAIN_3_RE(Z3_MAIN_MAIN_RE), .MAIN_MAIN_3_IM(Z3_MAIN_MAIN_IM), .MAIN_AUX_3_RE(Z3_MAIN_AUX_RE), .MAIN_AUX_3_IM(Z3_MAIN_AUX_IM),
    .AUX_MAIN_3_RE(Z3_AUX_MAIN_RE), .AUX_MAIN_3_IM(Z3_AUX_MAIN_IM), .AUX_AUX_3_RE(Z3_AUX_AUX_RE), .AUX_AUX_3_IM(Z3_AUX_AUX_IM),
    .MAIN_MAIN_4_RE(Z4_MAIN_MAIN_RE), .MAIN_MAIN_4_IM(Z4_MAIN_MAIN_IM), .MAIN_AUX_4_RE(Z4_MAIN_AUX_RE), .MAIN_AUX_4_IM(Z4_MAIN_AUX_IM),
    .AUX_MAIN_4_RE(Z4_AUX_MAIN_RE), .AUX_MAIN_4_IM(Z4_AUX_MAIN_IM), .AUX_AUX_4_RE(Z4_AUX_AUX_RE), .AUX_AUX_4_IM(Z4_AUX_AUX_IM),
    .MAIN_DC_OHM(MAIN_DC_OHM), .AUX_DC_OHM(AUX_DC_OHM), .LOAD_OHM(LOAD_OHM)
  ) combiner ();

  // Operating point: drain phasors of main and aux, the mean current of a side of each, then harmonics
  // 2 to 4 of a side's drain voltage, main and aux in turn. Icarus passes no arrays to tasks, so the
  // solver works on these module arrays, and the residual takes x and gives f.
  real x [0:UNKNOWNS - 1];
  real f [0:UNKNOWNS - 1];
  real point [0:UNKNOWNS - 1];
  real delta [0:UNKNOWNS - 1];
  real error [0:UNKNOWNS - 1];
  real state [0:UNKNOWNS - 1];
  real jacobian [0:UNKNOWNS * COLUMNS - 1];
  real work [0:UNKNOWNS * COLUMNS - 1];
  logic jacobian_held = 1'b0;
  real gate_main_re, gate_main_im, gate_aux_re, gate_aux_im;
  real scale = 1.0;

  initial
    for (int i = 0; i < UNKNOWNS; i++)
      state[i] = 0.0;

  // residual in volts, the means scaled by 100 ohm, for the gates at scale of their drive
  task automatic residual(input real supply, output real output_re, output real output_im);
    real side_main_re, side_main_im, side_aux_re, side_aux_im;
    real mean_main, mean_aux;
    real next_main_re, next_main_im, next_aux_re, next_aux_im;
    integer base;

    for (int order = 2; order <= HIGHEST; order++) begin
      base = 6 + 4 * (order - 2);
      main_stage.harmonic_re[order] = x[base];
      main_stage.harmonic_im[order] = x[base + 1];
      aux_stage.harmonic_re[order] = x[base + 2];
      aux_stage.harmonic_im[order] = x[base + 3];
    end
    main_stage.cycle(vgm, scale * gate_main_re, scale * gate_main_im, supply - MAIN_DC_OHM * x[4],
                     x[0], x[1], side_main_re, side_main_im, mean_main);
    aux_stage.cycle(vga, scale * gate_aux_re, scale * gate_aux_im, supply - AUX_DC_OHM * x[5],
                    x[2], x[3], side_aux_re, side_aux_im, mean_aux);

    // a side pulls its current out of its drain, so the port current is minus the side's
    combiner.combine(-side_main_re, -side_main_im, -side_aux_re, -side_aux_im,
                     next_main_re, next_main_im, next_aux_re, next_aux_im, output_re, output_im);
    f[0] = x[0] - next_main_re;
    f[1] = x[1] - next_main_im;
    f[2] = x[2] - next_aux_re;
    f[3] = x[3] - next_aux_im;
    f[4] = 100.0 * (x[4] - mean_main);
    f[5] = 100.0 * (x[5] - mean_aux);

    for (int order = 2; order <= HIGHEST; order++) begin
      base = 6 + 4 * (order - 2);
      combiner.harmonic(order, -main_stage.harmonic_current_re[order], -main_stage.harmonic_current_im[order],
                        -aux_stage.harmonic_current_re[order], -aux_stage.harmonic_current_im[order],
                        next_main_re, next_main_im, next_aux_re, next_aux_im);
      f[base] = x[base] - next_main_re;
      f[base + 1] = x[base + 1] - next_main_im;
      f[base + 2] = x[base + 2] - next_aux_re;
      f[base + 3] = x[base + 3] - next_aux_im;
    end
  endtask

  task automatic residual_norm(input real supply, output real norm);
    real output_re, output_im;
    residual(supply, output_re, output_im);
    norm = 0.0;
    for (int i = 0; i < UNKNOWNS; i++)
      norm = norm + f[i] * f[i];
    norm = $sqrt(norm);
  endtask

  // jacobian of the residual at the present point, by a forward difference in each unknown
  task automatic build_jacobian(input real supply);
    real probe, output_re, output_im;

    for (int j = 0; j < UNKNOWNS; j++) begin
      for (int i = 0; i < UNKNOWNS; i++)
        x[i] = point[i];
      probe = (j == 4 || j == 5) ? 1e-7 : 1e-5;
      x[j] = point[j] + probe;
      residual(supply, output_re, output_im);
      for (int i = 0; i < UNKNOWNS; i++)
        jacobian[COLUMNS * i + j] = (f[i] - error[i]) / probe;
    end
    jacobian_held = 1'b1;
  endtask

  // delta from the held jacobian against the present error, by gaussian elimination with partial pivoting
  task automatic solve_step(output logic solved);
    real pivot, factor, held;
    int best;

    solved = 1'b0;
    for (int i = 0; i < UNKNOWNS; i++) begin
      for (int j = 0; j < UNKNOWNS; j++)
        work[COLUMNS * i + j] = jacobian[COLUMNS * i + j];
      work[COLUMNS * i + UNKNOWNS] = -error[i];
    end
    for (int k = 0; k < UNKNOWNS; k++) begin
      best = k;
      for (int row = k + 1; row < UNKNOWNS; row++)
        if ($abs(work[COLUMNS * row + k]) > $abs(work[COLUMNS * best + k]))
          best = row;
      for (int j = 0; j < COLUMNS; j++) begin
        held = work[COLUMNS * k + j];
        work[COLUMNS * k + j] = work[COLUMNS * best + j];
        work[COLUMNS * best + j] = held;
      end
      pivot = work[COLUMNS * k + k];
      if ($abs(pivot) < 1e-15)
        return;
      for (int row = k + 1; row < UNKNOWNS; row++) begin
        factor = work[COLUMNS * row + k] / pivot;
        for (int j = k; j < COLUMNS; j++)
          work[COLUMNS * row + j] = work[COLUMNS * row + j] - factor * work[COLUMNS * k + j];
      end
    end
    for (int k = UNKNOWNS - 1; k >= 0; k--) begin
      delta[k] = work[COLUMNS * k + UNKNOWNS];
      for (int j = k + 1; j < UNKNOWNS; j++)
        delta[k] = delta[k] - work[COLUMNS * k + j] * delta[j];
      delta[k] = delta[k] / work[COLUMNS * k + k];
    end
    solved = 1'b1;
  endtask

  // Newton steps, each halved while it does not lower the residual. The jacobian is kept from step to
  // step and from one response to the next, and built again only when a full step with it fails to halve
  // the residual, because building it costs a residual for every unknown.
  task automatic newton(input real supply, output logic converged);
    real norm, trial_norm, step;
    logic fresh, solved;

    converged = 1'b0;
    for (int i = 0; i < UNKNOWNS; i++)
      x[i] = point[i];
    residual_norm(supply, norm);
    for (int i = 0; i < UNKNOWNS; i++)
      error[i] = f[i];
    for (int n = 0; n < ITERATIONS; n++) begin
      if (norm < TOLERANCE_V)
        break;

      fresh = !jacobian_held;
      if (fresh)
        build_jacobian(supply);
      solve_step(solved);
      if (!solved) begin
        if (!fresh) begin
          jacobian_held = 1'b0;
          continue;
        end
        return;
      end

      step = 1.0;
      for (int i = 0; i < UNKNOWNS; i++)
        x[i] = point[i] + delta[i];
      residual_norm(supply, trial_norm);
      if (!fresh && trial_norm > 0.5 * norm) begin
        jacobian_held = 1'b0;
        continue;
      end
      while (trial_norm >= norm && step > 1e-3) begin
        step = step / 2.0;
        for (int i = 0; i < UNKNOWNS; i++)
          x[i] = point[i] + step * delta[i];
        residual_norm(supply, trial_norm);
      end
      for (int i = 0; i < UNKNOWNS; i++) begin
        point[i] = x[i];
        error[i] = f[i];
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
    for (int i = 0; i < UNKNOWNS; i++)
      point[i] = state[i];
    newton(supply, converged);
    if (!converged) begin
      for (int i = 0; i < UNKNOWNS; i++)
        point[i] = 0.0;
      for (int k = 1; k <= RAMP_STEPS; k++) begin
        scale = 1.0 * k / RAMP_STEPS;
        newton(supply, converged);
      end
    end
    if (!converged)
      $display("angdor_model: drain swings not solved at a source of %g V", $sqrt(drive_re ** 2 + drive_im ** 2));
    for (int i = 0; i < UNKNOWNS; i++) begin
      state[i] = point[i];
      x[i] = point[i];
    end

    scale = 1.0;
    residual(supply, output_re, output_im);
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
