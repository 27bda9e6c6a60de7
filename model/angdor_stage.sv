`timescale 1ns / 1ps

module angdor_stage #(
  parameter real VT_V = 0.55,
  parameter real SLOPE_V = 0.04,
  parameter real EXPONENT = 2.0,
  parameter real GAIN = 0.3,
  parameter real IMAX_A = 0.09,
  parameter real SHARPNESS = 3.0,
  parameter real KNEE_V = 0.4,
  parameter real KNEE_EXPONENT = 0.3,
  parameter real LAMBDA = 0.03,
  parameter real RF_GAIN_0 = 0.88,
  parameter real RF_GAIN_1 = 0.0,
  parameter real RF_GAIN_2 = 0.0,
  parameter real RF_DEG_0 = -44.0,
  parameter real RF_DEG_1 = 0.0,
  parameter real RF_DEG_2 = 0.0,
  parameter real RF_LOW_V = 0.05,
  parameter real RF_HIGH_V = 1.3,
  parameter integer POINTS = 32
) ();

  localparam real TWO_PI = 6.28318530717959;
  localparam real DEGREE = 3.14159265358979 / 180.0;

  // drain current of one side
  function automatic real drain_current(input real vgs, input real vds);
    real ratio;
    real overdrive;
    real channel;
    real clipped;
    real knee;

    if (vds <= 0.0)
      return 0.0;
    ratio = (vgs - VT_V) / SLOPE_V;
    if (ratio > 40.0)
      overdrive = vgs - VT_V;
    else
      overdrive = SLOPE_V * $ln(1.0 + $exp(ratio));
    channel = GAIN * $pow(overdrive, EXPONENT);
    clipped = channel / $pow(1.0 + $pow(channel / IMAX_A, SHARPNESS), 1.0 / SHARPNESS);
    knee = KNEE_V * $pow(clipped / IMAX_A, KNEE_EXPONENT);
    if (knee < 1e-3)
      knee = 1e-3;
    return clipped * $tanh(vds / knee) * (1.0 + LAMBDA * vds);
  endfunction

  // One side over one rf cycle: fundamental phasor and mean of its drain current. The gate phasor
  // is scaled and turned first, by a quadratic in its amplitude fitted to the stage's 900 MHz current
  // under drive, because the gate wiring and the cascode node lose more at the quiescent point than
  // at the currents of back-off and saturation. Outside the fitted amplitudes the end values hold.
  task automatic cycle(input real bias, input real port_re, input real port_im,
                       input real drain_dc, input real drain_re, input real drain_im,
                       output real fundamental_re, output real fundamental_im, output real mean);
    integer k;
    real angle;
    real current;
    real gate_re;
    real gate_im;
    real reach;
    real rf_gain;
    real rf_turn;

    reach = $sqrt(port_re * port_re + port_im * port_im);
    if (reach < RF_LOW_V)
      reach = RF_LOW_V;
    if (reach > RF_HIGH_V)
      reach = RF_HIGH_V;
    rf_gain = RF_GAIN_0 + RF_GAIN_1 * reach + RF_GAIN_2 * reach * reach;
    rf_turn = (RF_DEG_0 + RF_DEG_1 * reach + RF_DEG_2 * reach * reach) * DEGREE;
    gate_re = rf_gain * (port_re * $cos(rf_turn) - port_im * $sin(rf_turn));
    gate_im = rf_gain * (port_im * $cos(rf_turn) + port_re * $sin(rf_turn));

    fundamental_re = 0.0;
    fundamental_im = 0.0;
    mean = 0.0;
    for (k = 0; k < POINTS; k = k + 1) begin
      angle = TWO_PI * k / POINTS;
      current = drain_current(bias + 0.5 * (gate_re * $cos(angle) - gate_im * $sin(angle)),
                              drain_dc + 0.5 * (drain_re * $cos(angle) - drain_im * $sin(angle)));
      mean = mean + current / POINTS;
      fundamental_re = fundamental_re + 2.0 * current * $cos(angle) / POINTS;
      fundamental_im = fundamental_im - 2.0 * current * $sin(angle) / POINTS;
    end
  endtask

endmodule
