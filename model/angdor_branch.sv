`timescale 1ns / 1ps

module angdor_branch #(
  parameter real SOURCE_V_0 = 0.0317,
  parameter real SOURCE_V_1 = 0.1262,
  parameter real SOURCE_V_2 = 0.2517,
  parameter real SOURCE_V_3 = 0.3989,
  parameter real SOURCE_V_4 = 0.6323,
  parameter real SOURCE_V_5 = 1.002,
  parameter real SOURCE_V_6 = 1.588,
  parameter real SOURCE_V_7 = 3.17,
  parameter real GAIN_0 = 1.35,
  parameter real GAIN_1 = 1.35,
  parameter real GAIN_2 = 1.34,
  parameter real GAIN_3 = 1.31,
  parameter real GAIN_4 = 1.21,
  parameter real GAIN_5 = 1.04,
  parameter real GAIN_6 = 0.78,
  parameter real GAIN_7 = 0.43,
  parameter real DEG_0 = 4.0,
  parameter real DEG_1 = 4.0,
  parameter real DEG_2 = 4.1,
  parameter real DEG_3 = 4.2,
  parameter real DEG_4 = 4.3,
  parameter real DEG_5 = 4.6,
  parameter real DEG_6 = 5.0,
  parameter real DEG_7 = 5.5
) ();

  localparam integer KNOTS = 8;
  localparam real DEGREE = 3.14159265358979 / 180.0;

  function automatic real source_v(input integer k);
    case (k)
      0: return SOURCE_V_0;
      1: return SOURCE_V_1;
      2: return SOURCE_V_2;
      3: return SOURCE_V_3;
      4: return SOURCE_V_4;
      5: return SOURCE_V_5;
      6: return SOURCE_V_6;
      default: return SOURCE_V_7;
    endcase
  endfunction

  function automatic real gain(input integer k);
    case (k)
      0: return GAIN_0;
      1: return GAIN_1;
      2: return GAIN_2;
      3: return GAIN_3;
      4: return GAIN_4;
      5: return GAIN_5;
      6: return GAIN_6;
      default: return GAIN_7;
    endcase
  endfunction

  function automatic real deg(input integer k);
    case (k)
      0: return DEG_0;
      1: return DEG_1;
      2: return DEG_2;
      3: return DEG_3;
      4: return DEG_4;
      5: return DEG_5;
      6: return DEG_6;
      default: return DEG_7;
    endcase
  endfunction

  // Differential gate phasor from the differential source voltage, by the gain and phase that the drive
  // chain measured at its levels with the drains held, linear in the source amplitude between them. The
  // gain is held below the first level, and the gate amplitude is held above the last.
  task automatic gate(input real source_re, input real source_im, input real drive,
                      output real gate_re, output real gate_im);
    real amplitude;
    real weight;
    real size;
    real turn;
    real angle;

    amplitude = $sqrt(source_re * source_re + source_im * source_im);
    if (amplitude <= source_v(0)) begin
      size = gain(0) * amplitude;
      turn = deg(0);
    end else if (amplitude >= source_v(KNOTS - 1)) begin
      size = gain(KNOTS - 1) * source_v(KNOTS - 1);
      turn = deg(KNOTS - 1);
    end else
      for (int k = 1; k < KNOTS; k++)
        if (amplitude <= source_v(k) && amplitude > source_v(k - 1)) begin
          weight = (amplitude - source_v(k - 1)) / (source_v(k) - source_v(k - 1));
          size = (gain(k - 1) + weight * (gain(k) - gain(k - 1))) * amplitude;
          turn = deg(k - 1) + weight * (deg(k) - deg(k - 1));
        end
    angle = $atan2(source_im, source_re) + turn * DEGREE;
    gate_re = drive * size * $cos(angle);
    gate_im = drive * size * $sin(angle);
  endtask

endmodule
