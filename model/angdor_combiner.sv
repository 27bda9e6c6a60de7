`timescale 1ns / 1ps

module angdor_combiner #(
  parameter real MAIN_MAIN_RE = 292.0,
  parameter real MAIN_MAIN_IM = -1.8,
  parameter real MAIN_AUX_RE = 62.1,
  parameter real MAIN_AUX_IM = -103.5,
  parameter real AUX_MAIN_RE = 62.1,
  parameter real AUX_MAIN_IM = -103.5,
  parameter real AUX_AUX_RE = 36.4,
  parameter real AUX_AUX_IM = -24.0,
  parameter real OUT_MAIN_RE = 29.6,
  parameter real OUT_MAIN_IM = -79.6,
  parameter real OUT_AUX_RE = 22.1,
  parameter real OUT_AUX_IM = -21.3,
  parameter real MAIN_DC_OHM = 4.17,
  parameter real AUX_DC_OHM = 2.34,
  parameter real LOAD_OHM = 50.0
) ();

  // port voltages from the differential port currents, both phasors in amperes into the drains
  task automatic combine(input real main_re, input real main_im, input real aux_re, input real aux_im,
                       output real drain_main_re, output real drain_main_im,
                       output real drain_aux_re, output real drain_aux_im,
                       output real out_re, output real out_im);
    drain_main_re = MAIN_MAIN_RE * main_re - MAIN_MAIN_IM * main_im + MAIN_AUX_RE * aux_re - MAIN_AUX_IM * aux_im;
    drain_main_im = MAIN_MAIN_RE * main_im + MAIN_MAIN_IM * main_re + MAIN_AUX_RE * aux_im + MAIN_AUX_IM * aux_re;
    drain_aux_re = AUX_MAIN_RE * main_re - AUX_MAIN_IM * main_im + AUX_AUX_RE * aux_re - AUX_AUX_IM * aux_im;
    drain_aux_im = AUX_MAIN_RE * main_im + AUX_MAIN_IM * main_re + AUX_AUX_RE * aux_im + AUX_AUX_IM * aux_re;
    out_re = OUT_MAIN_RE * main_re - OUT_MAIN_IM * main_im + OUT_AUX_RE * aux_re - OUT_AUX_IM * aux_im;
    out_im = OUT_MAIN_RE * main_im + OUT_MAIN_IM * main_re + OUT_AUX_RE * aux_im + OUT_AUX_IM * aux_re;
  endtask

endmodule
