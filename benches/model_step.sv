// The loop's step runs on the real-number models: the transistor deck's stimulus from its starting
// state, in Icarus. The reference's first edge at the detector, the first fb edge, the band held by
// the override, the filter at the preset and the fraction word's step all come from plusargs that
// benches/model.py writes from the loop bench's run folder. mash11 is the logic of the transistor
// deck, clocked by fb, its p delivered p_delay_s later as the deck's co-simulation delivers it.
//
// Trace: "R time phase vtune" at each reference edge (oscillator phase in cycles), "F time" at each
// fb edge, "W time" at each rise of the wide-pulse flag; the last line is "RESULT violations N".

`timescale 1ns / 1fs

module model_step;

  localparam real REF_PERIOD_NS = 10.0;
  localparam int  N_INT = 24;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb;
  logic        wide;
  logic [3:0]  p_now;
  logic [3:0]  p;
  logic [3:0]  band;
  logic [15:0] frac;
  real         ref_first_s;
  real         stop_s;
  real         p_delay_s;
  real         step_s = -1.0;
  int          band_code;
  int          frac_start;
  int          frac_step;
  int          trace;

  mash11 modulator (.clk(fb), .rst_n, .n_int(5'(N_INT)), .frac, .frac_en(1'b1), .p(p_now));

  // p as the divider sees it: held at the reset value until the modulator's first output arrives
  always @(p_now) p <= #(p_delay_s * 1.0e9) p_now;

  // The track is held at mid-code, settled from time 0, as the transistor deck holds vtrk
  hutch_rnm analog (
    .ref_clk, .p, .band, .pump_en(1'b1), .preset(1'b0), .bias_en(1'b1), .track_code(6'd32), .track_hold(1'b1),
    .drift_hz(0.0), .fb, .wide, .vtok(), .track_high(), .track_low()
  );

  initial #0 analog.track.settle_at(6'd32);

  function automatic real need(string key);
    real value;
    if (!$value$plusargs({key, "=%g"}, value)) $fatal(1, "model_step: no +%s", key);
    return value;
  endfunction

  initial begin : run
    string path;
    if (!$value$plusargs("trace=%s", path)) $fatal(1, "model_step: no +trace");
    if (!$value$plusargs("band=%d", band_code) || band_code < 0 || band_code > 15) $fatal(1, "model_step: no legal +band");
    if (!$value$plusargs("frac=%d", frac_start)) $fatal(1, "model_step: no +frac");
    ref_first_s = need("ref_first_s");
    stop_s = need("stop_s");
    p_delay_s = need("p_delay_s");
    if ($value$plusargs("step_s=%g", step_s) && !$value$plusargs("step_frac=%d", frac_step))
      $fatal(1, "model_step: +step_s without +step_frac");
    trace = $fopen(path, "w");
    if (trace == 0) $fatal(1, "model_step: cannot write %s", path);
    band = 4'(band_code);
    frac = 16'(frac_start);
    p = 4'(N_INT - 16);
    // the modulator's reset pulse, as in the transistor deck
    #0.01 rst_n = 1'b0;
    #0.02 rst_n = 1'b1;
  end

  // Reference: 10 ns period, first rising edge at ref_first_s (which may be as early as time 0)
  initial begin
    #0.001;
    #(ref_first_s * 1.0e9 - 0.001);
    forever begin
      ref_clk = 1'b1;
      #(REF_PERIOD_NS / 2.0);
      ref_clk = 1'b0;
      #(REF_PERIOD_NS / 2.0);
    end
  end

  // Fraction word's step on the modulator's own input
  initial begin
    #0.001;
    if (step_s > 0.0) begin
      #(step_s * 1.0e9 - 0.001);
      frac = 16'(frac_step);
    end
  end

  always @(posedge ref_clk)
    $fdisplay(trace, "R %.15e %.12f %.9f", $realtime * 1.0e-9, analog.oscillator.phase_at($realtime * 1.0e-9),
              analog.vtune);

  always @(posedge fb) $fdisplay(trace, "F %.15e", $realtime * 1.0e-9);

  always @(posedge wide) $fdisplay(trace, "W %.15e", $realtime * 1.0e-9);

  initial begin
    #0.002;
    #(stop_s * 1.0e9 - 0.002);
    $fdisplay(trace, "RESULT violations %0d", rnm_params::violations);
    $fclose(trace);
    $finish;
  end

endmodule
