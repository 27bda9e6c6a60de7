`timescale 1ns / 1ps

module angdor_branch #(
  parameter real SPLIT_GAIN = 0.49,
  parameter real SPLIT_DEG = -48.0,
  parameter real DRIVER_GAIN = 3.0,
  parameter real DRIVER_DEG = -31.0,
  parameter real SWING_V = 1.1,
  parameter real SMOOTHNESS = 1.5,
  parameter real CLIP_DEG = 0.0
) ();

  localparam real DEGREE = 3.14159265358979 / 180.0;

  // differential gate phasor from the differential source voltage
  task automatic gate(input real source_re, input real source_im, input real drive,
                      output real gate_re, output real gate_im);
    real linear;
    real limited;
    real angle;
    real compression;

    linear = DRIVER_GAIN * SPLIT_GAIN * $sqrt(source_re * source_re + source_im * source_im);
    limited = linear / $pow(1.0 + $pow(linear / SWING_V, 2.0 * SMOOTHNESS), 0.5 / SMOOTHNESS);
    // the phase moves with the compression of the swing
    compression = linear > 0.0 ? 1.0 - limited / linear : 0.0;
    angle = $atan2(source_im, source_re) + (SPLIT_DEG + DRIVER_DEG + CLIP_DEG * compression) * DEGREE;
    gate_re = drive * limited * $cos(angle);
    gate_im = drive * limited * $sin(angle);
  endtask

endmodule
