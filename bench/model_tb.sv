`timescale 1ns / 1ps

module model_tb;

  localparam real SOURCE_OHM = 50.0;
  localparam real PI = 3.14159265358979;
  localparam integer OVERSAMPLE = 8;
  localparam integer SPAN = 6;
  localparam integer TABLE = 256;
  localparam real ROLLOFF = 0.35;

  logic bias_en = 1'b0;
  logic drv_en = 1'b0;
  real vpa = 1.8;
  real source_re = 0.0;
  real source_im = 0.0;
  real out_re, out_im, pout_w, supply_a;

  angdor_model model (
    .bias_en(bias_en), .drv_en(drv_en), .vpa(vpa),
    .source_re(source_re), .source_im(source_im),
    .out_re(out_re), .out_im(out_im), .pout_w(pout_w), .supply_a(supply_a)
  );

  // The sweeps read only the settled bias, and the model solves its drains again at every step of the
  // wake-up, so the wake-up is sampled every 25 ns here rather than every 1 ns.
  defparam model.wake.STEP_NS = 25.0;

  // differential source amplitude behind 50 ohm for an available power
  function automatic real source_amplitude(input real pav_dbm);
    return $sqrt(8.0 * SOURCE_OHM * 1e-3 * $pow(10.0, pav_dbm / 10.0));
  endfunction

  function automatic real dbm(input real watts);
    return 10.0 * $log10(watts / 1e-3);
  endfunction

  // static response at each level of a file, one line each
  task automatic sweep(input string levels_path, input string table_path);
    integer levels, results, got;
    real pav, output_re, output_im, current, pout, phase;

    levels = $fopen(levels_path, "r");
    if (levels == 0) begin
      $display("model_tb: cannot read %s", levels_path);
      $fatal(1);
    end
    results = $fopen(table_path, "w");
    $fdisplay(results, "# pav_dbm pout_dbm phase_deg supply_ma de_pct");
    while (!$feof(levels)) begin
      got = $fscanf(levels, "%f\n", pav);
      if (got != 1) begin
        $display("model_tb: unreadable level in %s", levels_path);
        $fatal(1);
      end
      model.respond(vpa, source_amplitude(pav), 0.0, output_re, output_im, current);
      pout = (output_re * output_re + output_im * output_im) / 100.0;
      phase = $atan2(output_im, output_re) * 180.0 / PI;
      $fdisplay(results, "%.6f %.6f %.6f %.6f %.6f", pav, dbm(pout), phase, 1e3 * current,
                100.0 * pout / (vpa * current));
    end
    $fclose(levels);
    $fclose(results);
  endtask

  // static response of the qam drive, 0 to the clipped peak
  real table_amplitude [0:TABLE], table_re [0:TABLE], table_im [0:TABLE], table_current [0:TABLE];

  // response at a position on the table, linear between its points
  task automatic interpolate(input real position, output real gain_re, output real gain_im,
                             output real current);
    integer index;
    real weight;

    index = $rtoi(position);
    if (index >= TABLE)
      index = TABLE - 1;
    weight = position - index;
    gain_re = table_re[index] + weight * (table_re[index + 1] - table_re[index]);
    gain_im = table_im[index] + weight * (table_im[index + 1] - table_im[index]);
    current = table_current[index] + weight * (table_current[index + 1] - table_current[index]);
  endtask

  // root-raised-cosine tap at t symbols
  function automatic real rrc(input real t);
    real b;
    b = ROLLOFF;
    if ($abs(t) < 1e-9)
      return 1.0 - b + 4.0 * b / PI;
    if ($abs($abs(4.0 * b * t) - 1.0) < 1e-9)
      return b / $sqrt(2.0) * ((1.0 + 2.0 / PI) * $sin(PI / (4.0 * b)) + (1.0 - 2.0 / PI) * $cos(PI / (4.0 * b)));
    return ($sin(PI * t * (1.0 - b)) + 4.0 * b * t * $cos(PI * t * (1.0 + b)))
           / (PI * t * (1.0 - (4.0 * b * t) ** 2));
  endfunction

  // seeded 64-qam, rrc shaped, peaks clipped to the papr asked for, average output power held at a target
  task automatic qam(input integer symbols, input integer seed, input real papr_db, input real target_dbm,
                     input string figures_path, input string envelope_path);
    real symbol_re [], symbol_im [];
    real signal_re [], signal_im [], magnitude [];
    real tap, mean, peak, low, high, clip, papr, top, scale, average;
    real output_re, output_im, current, pout_sum, supply_sum, amplitude, gain_re, gain_im;
    real lower, upper, papr_measured;
    integer samples, first, last, n, k, pass, state, figures, envelope;

    state = seed;
    symbol_re = new[symbols];
    symbol_im = new[symbols];
    for (k = 0; k < symbols; k = k + 1) begin
      symbol_re[k] = 2.0 * ($unsigned($random(state)) % 8) - 7.0;
      symbol_im[k] = 2.0 * ($unsigned($random(state)) % 8) - 7.0;
    end

    // shaping; the first and last span of symbols are left out
    samples = symbols * OVERSAMPLE;
    signal_re = new[samples];
    signal_im = new[samples];
    magnitude = new[samples];
    for (n = 0; n < samples; n = n + 1) begin
      signal_re[n] = 0.0;
      signal_im[n] = 0.0;
      for (k = n / OVERSAMPLE - SPAN; k <= n / OVERSAMPLE + SPAN; k = k + 1) begin
        if (k >= 0 && k < symbols) begin
          tap = rrc(real'(n - k * OVERSAMPLE) / OVERSAMPLE);
          signal_re[n] = signal_re[n] + tap * symbol_re[k];
          signal_im[n] = signal_im[n] + tap * symbol_im[k];
        end
      end
      magnitude[n] = $sqrt(signal_re[n] ** 2 + signal_im[n] ** 2);
    end
    first = 2 * SPAN * OVERSAMPLE;
    last = samples - 2 * SPAN * OVERSAMPLE;

    // clipping level by bisection on the papr it leaves
    low = 0.0;
    high = 0.0;
    for (n = first; n < last; n = n + 1)
      if (magnitude[n] > high)
        high = magnitude[n];
    for (pass = 0; pass < 60; pass = pass + 1) begin
      clip = (low + high) / 2.0;
      mean = 0.0;
      peak = 0.0;
      for (n = first; n < last; n = n + 1) begin
        amplitude = magnitude[n] < clip ? magnitude[n] : clip;
        mean = mean + amplitude * amplitude;
        if (amplitude > peak)
          peak = amplitude;
      end
      mean = mean / (last - first);
      papr = 10.0 * $log10(peak * peak / mean);
      if (papr > papr_db)
        high = clip;
      else
        low = clip;
    end
    for (n = 0; n < samples; n = n + 1)
      if (magnitude[n] > clip) begin
        signal_re[n] = signal_re[n] * clip / magnitude[n];
        signal_im[n] = signal_im[n] * clip / magnitude[n];
        magnitude[n] = clip;
      end
    papr_measured = papr;

    // static table up to the clipping level at the largest drive searched
    top = 2.0 * source_amplitude(target_dbm + papr_db);
    for (k = 0; k <= TABLE; k = k + 1) begin
      table_amplitude[k] = top * k / TABLE;
      model.respond(vpa, table_amplitude[k], 0.0, output_re, output_im, current);
      table_re[k] = output_re;
      table_im[k] = output_im;
      table_current[k] = current;
    end

    // drive scale for the average output power, bisection in dB
    lower = -60.0;
    upper = 20.0 * $log10(top / clip);
    for (pass = 0; pass < 50; pass = pass + 1) begin
      scale = $pow(10.0, (lower + upper) / 40.0);
      pout_sum = 0.0;
      for (n = first; n < last; n = n + 1) begin
        interpolate(scale * magnitude[n] / top * TABLE, gain_re, gain_im, current);
        pout_sum = pout_sum + (gain_re * gain_re + gain_im * gain_im) / 100.0;
      end
      average = pout_sum / (last - first);
      if (dbm(average) > target_dbm)
        upper = (lower + upper) / 2.0;
      else
        lower = (lower + upper) / 2.0;
    end
    if ($abs(dbm(average) - target_dbm) > 0.01) begin
      $display("model_tb: average output %.3f dBm, %.3f dBm asked for", dbm(average), target_dbm);
      $fatal(1);
    end

    // averages at that scale, and the envelopes when asked for
    envelope = 0;
    if (envelope_path != "") begin
      envelope = $fopen(envelope_path, "w");
      $fdisplay(envelope, "# in_re in_im out_re out_im, %0d samples a symbol", OVERSAMPLE);
    end
    pout_sum = 0.0;
    supply_sum = 0.0;
    mean = 0.0;
    for (n = first; n < last; n = n + 1) begin
      interpolate(scale * magnitude[n] / top * TABLE, gain_re, gain_im, current);
      pout_sum = pout_sum + (gain_re * gain_re + gain_im * gain_im) / 100.0;
      supply_sum = supply_sum + vpa * current;
      mean = mean + (scale * magnitude[n]) ** 2 / (8.0 * SOURCE_OHM);
      if (envelope != 0) begin
        // the table holds a real drive, so the output turns with the input's own phase
        amplitude = magnitude[n] > 0.0 ? 1.0 / magnitude[n] : 0.0;
        $fdisplay(envelope, "%.6e %.6e %.6e %.6e", scale * signal_re[n], scale * signal_im[n],
                  amplitude * (gain_re * signal_re[n] - gain_im * signal_im[n]),
                  amplitude * (gain_re * signal_im[n] + gain_im * signal_re[n]));
      end
    end
    if (envelope != 0)
      $fclose(envelope);

    figures = $fopen(figures_path, "w");
    $fdisplay(figures, "qam_papr_db = %.4f", papr_measured);
    $fdisplay(figures, "qam_pout_dbm = %.4f", dbm(pout_sum / (last - first)));
    $fdisplay(figures, "qam_pav_dbm = %.4f", dbm(mean / (last - first)));
    $fdisplay(figures, "qam_de_pct = %.4f", 100.0 * pout_sum / supply_sum);
    $fdisplay(figures, "qam_samples = %0d", last - first);
    $fclose(figures);
  endtask

  string levels_path, table_path, figures_path, envelope_path;
  real target_dbm, papr_db;
  integer symbols, seed;

  initial begin
    if (!$value$plusargs("vpa=%f", vpa)) begin
      $display("model_tb: +vpa= is missing");
      $fatal(1);
    end

    // settle the wake-up with no rf
    #5 bias_en = 1'b1;
    drv_en = 1'b1;
    #3000;

    if ($value$plusargs("levels=%s", levels_path)) begin
      if (!$value$plusargs("table=%s", table_path)) begin
        $display("model_tb: +levels= needs +table=");
        $fatal(1);
      end
      sweep(levels_path, table_path);
    end

    if ($value$plusargs("qam=%s", figures_path)) begin
      if (!$value$plusargs("target_dbm=%f", target_dbm) || !$value$plusargs("papr_db=%f", papr_db)
          || !$value$plusargs("symbols=%d", symbols) || !$value$plusargs("seed=%d", seed)) begin
        $display("model_tb: +qam= needs +target_dbm=, +papr_db=, +symbols= and +seed=");
        $fatal(1);
      end
      if (!$value$plusargs("envelope=%s", envelope_path))
        envelope_path = "";
      qam(symbols, seed, papr_db, target_dbm, figures_path, envelope_path);
    end
    $finish;
  end

endmodule
