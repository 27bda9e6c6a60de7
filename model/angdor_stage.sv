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
  parameter real RF_AMPLITUDE_0 = 0.05,
  parameter real RF_AMPLITUDE_1 = 0.15,
  parameter real RF_AMPLITUDE_2 = 0.3,
  parameter real RF_AMPLITUDE_3 = 0.45,
  parameter real RF_AMPLITUDE_4 = 0.65,
  parameter real RF_AMPLITUDE_5 = 0.9,
  parameter real RF_AMPLITUDE_6 = 1.1,
  parameter real RF_AMPLITUDE_7 = 1.3,
  parameter real RF_GAIN_0 = 0.88,
  parameter real RF_GAIN_1 = 0.88,
  parameter real RF_GAIN_2 = 0.88,
  parameter real RF_GAIN_3 = 0.88,
  parameter real RF_GAIN_4 = 0.88,
  parameter real RF_GAIN_5 = 0.88,
  parameter real RF_GAIN_6 = 0.88,
  parameter real RF_GAIN_7 = 0.88,
  parameter real RF_DEG_0 = -44.0,
  parameter real RF_DEG_1 = -44.0,
  parameter real RF_DEG_2 = -44.0,
  parameter real RF_DEG_3 = -44.0,
  parameter real RF_DEG_4 = -44.0,
  parameter real RF_DEG_5 = -44.0,
  parameter real RF_DEG_6 = -44.0,
  parameter real RF_DEG_7 = -44.0,
  parameter real FEEDBACK_RE_0 = 0.0,
  parameter real FEEDBACK_RE_1 = 0.0,
  parameter real FEEDBACK_RE_2 = 0.0,
  parameter real FEEDBACK_IM_0 = 0.0,
  parameter real FEEDBACK_IM_1 = 0.0,
  parameter real FEEDBACK_IM_2 = 0.0,
  parameter real FEEDBACK_LOW_V = 0.05,
  parameter real FEEDBACK_HIGH_V = 1.3,
  parameter real ADMITTANCE_G_1 = 0.0,
  parameter real ADMITTANCE_G_2 = 0.0,
  parameter real ADMITTANCE_B_1 = 0.0,
  parameter real ADMITTANCE_B_2 = 0.0,
  parameter real ADMITTANCE_HIGH_V = 1.3,
  parameter real CAP_SATURATED_F = 0.0,
  parameter real CAP_JUNCTION_V = 0.7,
  parameter real CAP_GRADING = 0.3,
  parameter real CAP_TRIODE_F = 0.0,
  parameter real CAP_EDGE_V = 0.6,
  parameter real CAP_WIDTH_V = 0.08,
  parameter real FREQUENCY_HZ = 900e6,
  parameter integer HIGHEST = 4,
  parameter integer POINTS = 32
) ();

  localparam integer KNOTS = 8;
  localparam real TWO_PI = 6.28318530717959;
  localparam real DEGREE = 3.14159265358979 / 180.0;

  // drain voltage harmonics of the side, set before each cycle, and the side's current harmonics after it
  real harmonic_re [2:HIGHEST];
  real harmonic_im [2:HIGHEST];
  real harmonic_current_re [2:HIGHEST];
  real harmonic_current_im [2:HIGHEST];

  // cosine and sine of each harmonic at each point of the cycle, built on the first call
  real cosine [0:(HIGHEST + 1) * POINTS - 1];
  real sine [0:(HIGHEST + 1) * POINTS - 1];
  logic tables_built = 1'b0;

  initial
    for (int order = 2; order <= HIGHEST; order++) begin
      harmonic_re[order] = 0.0;
      harmonic_im[order] = 0.0;
    end

  task automatic build_tables();
    for (int order = 0; order <= HIGHEST; order++)
      for (int k = 0; k < POINTS; k++) begin
        cosine[order * POINTS + k] = $cos(TWO_PI * order * k / POINTS);
        sine[order * POINTS + k] = $sin(TWO_PI * order * k / POINTS);
      end
    tables_built = 1'b1;
  endtask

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

  // output capacitance of one side: the cascode's junctions, and the internal node once the cascode
  // leaves saturation
  function automatic real output_capacitance(input real vds);
    real position;
    position = (vds - CAP_EDGE_V) / CAP_WIDTH_V;
    return CAP_SATURATED_F * $pow(1.0 + (vds > 0.0 ? vds : 0.0) / CAP_JUNCTION_V, -CAP_GRADING)
           + (position > 40.0 ? 0.0 : CAP_TRIODE_F / (1.0 + $exp(position)));
  endfunction

  // knot k of the gate drive's table: amplitude, scale and turn
  function automatic real rf_amplitude(input integer k);
    case (k)
      0: return RF_AMPLITUDE_0;
      1: return RF_AMPLITUDE_1;
      2: return RF_AMPLITUDE_2;
      3: return RF_AMPLITUDE_3;
      4: return RF_AMPLITUDE_4;
      5: return RF_AMPLITUDE_5;
      6: return RF_AMPLITUDE_6;
      default: return RF_AMPLITUDE_7;
    endcase
  endfunction

  function automatic real rf_gain(input integer k);
    case (k)
      0: return RF_GAIN_0;
      1: return RF_GAIN_1;
      2: return RF_GAIN_2;
      3: return RF_GAIN_3;
      4: return RF_GAIN_4;
      5: return RF_GAIN_5;
      6: return RF_GAIN_6;
      default: return RF_GAIN_7;
    endcase
  endfunction

  function automatic real rf_deg(input integer k);
    case (k)
      0: return RF_DEG_0;
      1: return RF_DEG_1;
      2: return RF_DEG_2;
      3: return RF_DEG_3;
      4: return RF_DEG_4;
      5: return RF_DEG_5;
      6: return RF_DEG_6;
      default: return RF_DEG_7;
    endcase
  endfunction

  // scale and turn of the gate drive at an amplitude, linear between knots and held beyond the ends
  task automatic rf_drive(input real amplitude, output real gain, output real turn);
    integer k;
    real weight;

    gain = rf_gain(KNOTS - 1);
    turn = rf_deg(KNOTS - 1);
    if (amplitude <= rf_amplitude(0)) begin
      gain = rf_gain(0);
      turn = rf_deg(0);
    end else
      for (k = 1; k < KNOTS; k = k + 1)
        if (amplitude <= rf_amplitude(k) && amplitude > rf_amplitude(k - 1)) begin
          weight = (amplitude - rf_amplitude(k - 1)) / (rf_amplitude(k) - rf_amplitude(k - 1));
          gain = rf_gain(k - 1) + weight * (rf_gain(k) - rf_gain(k - 1));
          turn = rf_deg(k - 1) + weight * (rf_deg(k) - rf_deg(k - 1));
        end
    turn = turn * DEGREE;
  endtask

  // One side over one rf cycle: fundamental phasor, harmonics and mean of its drain current. The drain
  // phasor reaches back to the gate through the stage and the driver's output, by a complex quadratic in
  // the branch's gate amplitude. The gate phasor is then scaled and turned by the table fitted to the
  // stage's 900 MHz current under drive, because the gate wiring and the cascode node lose more at the
  // quiescent point than at the currents of back-off and saturation, and the law's subthreshold part
  // does not follow the class-C aux at rest. The drain carries its harmonics as well as the
  // fundamental, because they decide how far it dips into the knee. The combiner's matrices hold the
  // output capacitance at the drain's dc level, so only the current that the capacitance carries beyond
  // that is added here.
  task automatic cycle(input real bias, input real port_re, input real port_im,
                       input real drain_dc, input real drain_re, input real drain_im,
                       output real fundamental_re, output real fundamental_im, output real mean);
    integer k;
    integer index;
    real current;
    real gate_re;
    real gate_im;
    real reach;
    real scale;
    real turn;
    real feedback_re;
    real feedback_im;
    real turned_re;
    real turned_im;
    real voltage;
    real slope;
    real rest;
    real amplitude;
    real conductance;
    real susceptance;
    integer order;

    reach = $sqrt(port_re * port_re + port_im * port_im);
    if (reach < FEEDBACK_LOW_V)
      reach = FEEDBACK_LOW_V;
    if (reach > FEEDBACK_HIGH_V)
      reach = FEEDBACK_HIGH_V;
    feedback_re = FEEDBACK_RE_0 + FEEDBACK_RE_1 * reach + FEEDBACK_RE_2 * reach * reach;
    feedback_im = FEEDBACK_IM_0 + FEEDBACK_IM_1 * reach + FEEDBACK_IM_2 * reach * reach;
    gate_re = port_re + feedback_re * drain_re - feedback_im * drain_im;
    gate_im = port_im + feedback_re * drain_im + feedback_im * drain_re;

    amplitude = $sqrt(gate_re * gate_re + gate_im * gate_im);
    rf_drive(amplitude, scale, turn);
    turned_re = scale * (gate_re * $cos(turn) - gate_im * $sin(turn));
    turned_im = scale * (gate_im * $cos(turn) + gate_re * $sin(turn));

    if (!tables_built)
      build_tables();
    rest = output_capacitance(drain_dc);
    fundamental_re = 0.0;
    fundamental_im = 0.0;
    mean = 0.0;
    for (order = 2; order <= HIGHEST; order = order + 1) begin
      harmonic_current_re[order] = 0.0;
      harmonic_current_im[order] = 0.0;
    end
    for (k = 0; k < POINTS; k = k + 1) begin
      voltage = drain_dc + 0.5 * (drain_re * cosine[POINTS + k] - drain_im * sine[POINTS + k]);
      slope = -0.5 * (drain_re * sine[POINTS + k] + drain_im * cosine[POINTS + k]);
      for (order = 2; order <= HIGHEST; order = order + 1) begin
        index = order * POINTS + k;
        voltage = voltage + harmonic_re[order] * cosine[index] - harmonic_im[order] * sine[index];
        slope = slope - order * (harmonic_re[order] * sine[index] + harmonic_im[order] * cosine[index]);
      end
      current = drain_current(bias + 0.5 * (turned_re * cosine[POINTS + k] - turned_im * sine[POINTS + k]), voltage);
      mean = mean + current / POINTS;
      current = current + TWO_PI * FREQUENCY_HZ * (output_capacitance(voltage) - rest) * slope;
      fundamental_re = fundamental_re + 2.0 * current * cosine[POINTS + k] / POINTS;
      fundamental_im = fundamental_im - 2.0 * current * sine[POINTS + k] / POINTS;
      for (order = 2; order <= HIGHEST; order = order + 1) begin
        index = order * POINTS + k;
        harmonic_current_re[order] = harmonic_current_re[order] + 2.0 * current * cosine[index] / POINTS;
        harmonic_current_im[order] = harmonic_current_im[order] - 2.0 * current * sine[index] / POINTS;
      end
    end

    // output admittance under drive beyond the matrix's, on the side's half of the drain phasor
    if (amplitude > ADMITTANCE_HIGH_V)
      amplitude = ADMITTANCE_HIGH_V;
    conductance = (ADMITTANCE_G_1 + ADMITTANCE_G_2 * amplitude) * amplitude;
    susceptance = (ADMITTANCE_B_1 + ADMITTANCE_B_2 * amplitude) * amplitude;
    fundamental_re = fundamental_re + 0.5 * (conductance * drain_re - susceptance * drain_im);
    fundamental_im = fundamental_im + 0.5 * (conductance * drain_im + susceptance * drain_re);
  endtask

endmodule
