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
  parameter real MAIN_MAIN_2_RE = 6.359,
  parameter real MAIN_MAIN_2_IM = 22.35,
  parameter real MAIN_AUX_2_RE = 0.05206,
  parameter real MAIN_AUX_2_IM = -0.2163,
  parameter real AUX_MAIN_2_RE = -0.0725,
  parameter real AUX_MAIN_2_IM = -0.1849,
  parameter real AUX_AUX_2_RE = 3.167,
  parameter real AUX_AUX_2_IM = 11.36,
  parameter real MAIN_MAIN_3_RE = -0.3869,
  parameter real MAIN_MAIN_3_IM = -16.44,
  parameter real MAIN_AUX_3_RE = -0.1024,
  parameter real MAIN_AUX_3_IM = 0.5512,
  parameter real AUX_MAIN_3_RE = -0.1024,
  parameter real AUX_MAIN_3_IM = 0.5512,
  parameter real AUX_AUX_3_RE = 1.027,
  parameter real AUX_AUX_3_IM = -7.63,
  parameter real MAIN_MAIN_4_RE = 318.0,
  parameter real MAIN_MAIN_4_IM = 136.8,
  parameter real MAIN_AUX_4_RE = -21.56,
  parameter real MAIN_AUX_4_IM = -11.95,
  parameter real AUX_MAIN_4_RE = -22.98,
  parameter real AUX_MAIN_4_IM = -3.812,
  parameter real AUX_AUX_4_RE = 15.33,
  parameter real AUX_AUX_4_IM = 40.61,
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


  // side voltages of harmonic 2, 3 or 4 from the side currents into the drains, in antiphase on the two
  // sides of a port for the odd harmonics and in phase for the even ones
  task automatic harmonic(input integer order, input real main_re, input real main_im, input real aux_re,
                          input real aux_im, output real drain_main_re, output real drain_main_im,
                          output real drain_aux_re, output real drain_aux_im);
    real mm_re, mm_im, ma_re, ma_im, am_re, am_im, aa_re, aa_im;

    case (order)
      2: begin
        mm_re = MAIN_MAIN_2_RE; mm_im = MAIN_MAIN_2_IM; ma_re = MAIN_AUX_2_RE; ma_im = MAIN_AUX_2_IM;
        am_re = AUX_MAIN_2_RE; am_im = AUX_MAIN_2_IM; aa_re = AUX_AUX_2_RE; aa_im = AUX_AUX_2_IM;
      end
      3: begin
        mm_re = MAIN_MAIN_3_RE; mm_im = MAIN_MAIN_3_IM; ma_re = MAIN_AUX_3_RE; ma_im = MAIN_AUX_3_IM;
        am_re = AUX_MAIN_3_RE; am_im = AUX_MAIN_3_IM; aa_re = AUX_AUX_3_RE; aa_im = AUX_AUX_3_IM;
      end
      default: begin
        mm_re = MAIN_MAIN_4_RE; mm_im = MAIN_MAIN_4_IM; ma_re = MAIN_AUX_4_RE; ma_im = MAIN_AUX_4_IM;
        am_re = AUX_MAIN_4_RE; am_im = AUX_MAIN_4_IM; aa_re = AUX_AUX_4_RE; aa_im = AUX_AUX_4_IM;
      end
    endcase
    drain_main_re = mm_re * main_re - mm_im * main_im + ma_re * aux_re - ma_im * aux_im;
    drain_main_im = mm_re * main_im + mm_im * main_re + ma_re * aux_im + ma_im * aux_re;
    drain_aux_re = am_re * main_re - am_im * main_im + aa_re * aux_re - aa_im * aux_im;
    drain_aux_im = am_re * main_im + am_im * main_re + aa_re * aux_im + aa_im * aux_re;
  endtask

endmodule
