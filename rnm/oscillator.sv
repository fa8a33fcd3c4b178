// LC oscillator in the phase domain, from the measured table f(band, vtune) of its corner, read
// between its points on straight lines as ngspice's d_osc reads the same table.
// The phase is held as its value, frequency and chirp at the last change of band, vtune or
// vtune's slope, so a reader gets the phase at any later time without an edge being simulated.
// Between changes vtune is taken as linear, which makes the phase a quadratic in time.

`timescale 1ns / 1fs

module osc_rnm (
  input  logic [3:0] band,
  input  real        vtune,
  input  real        vtune_slope,
  input  real        drift_hz,
  input  logic       run,
  output real        phase,
  output real        freq,
  output real        chirp,
  output real        stamp,
  output logic       changed
);

  import rnm_params::*;

  // Rounding slack of the vtune range check
  localparam real SLACK_V = 1.0e-6;

  real grid[];
  real table_hz[];
  real vdd;
  int  points;
  bit  vtune_bad = 1'b0;
  bit  band_bad = 1'b0;

  initial begin
    vdd = get("vdd");
    points = count("oscillator.vtune_v");
    if (points < 2) $fatal(1, "osc_rnm: the vtune grid needs two points or more");
    grid = new[points];
    table_hz = new[16 * points];
    foreach (grid[k]) begin
      grid[k] = get($sformatf("oscillator.vtune_v.%0d", k));
      if (k > 0 && grid[k] <= grid[k - 1]) $fatal(1, "osc_rnm: the vtune grid must ascend");
    end
    for (int code = 0; code < 16; code++)
      for (int k = 0; k < points; k++)
        table_hz[code * points + k] = get($sformatf("oscillator.freq_hz.%0d.%0d", code, k));
    phase = 0.0;
    freq = 0.0;
    chirp = 0.0;
    stamp = 0.0;
    changed = 1'b0;
  end

  // Table segment holding v, ends extended
  function automatic int segment(real v);
    int k = 0;
    while (k < points - 2 && v > grid[k + 1]) k++;
    return k;
  endfunction

  function automatic real frequency(int code, real v);
    int  k = segment(v);
    real f0 = table_hz[code * points + k];
    real f1 = table_hz[code * points + k + 1];
    return f0 + (f1 - f0) * (v - grid[k]) / (grid[k + 1] - grid[k]);
  endfunction

  function automatic real gain(int code, real v);
    int k = segment(v);
    return (table_hz[code * points + k + 1] - table_hz[code * points + k]) / (grid[k + 1] - grid[k]);
  endfunction

  // Phase in cycles at time t (s), for the divider and the benches
  function automatic real phase_at(real t);
    real dt = t - stamp;
    return phase + freq * dt + 0.5 * chirp * dt * dt;
  endfunction

  always @(band or vtune or vtune_slope or drift_hz or run) begin : update
    real now;
    now = $realtime * 1.0e-9;
    phase = phase_at(now);
    stamp = now;

    if (run === 1'b1 && !$isunknown(band)) begin
      freq = frequency(band, vtune) + drift_hz;
      chirp = gain(band, vtune) * vtune_slope;
    end else begin
      freq = 0.0;
      chirp = 0.0;
    end
    changed = ~changed;

    // Assertions, once an episode
    if ((vtune < -SLACK_V || vtune > vdd + SLACK_V) != vtune_bad) begin
      vtune_bad = !vtune_bad;
      if (vtune_bad) violation($sformatf("osc_rnm: vtune %.4f V outside 0 to %.3f V", vtune, vdd));
    end
    if (($isunknown(band) && run === 1'b1) != band_bad) begin
      band_bad = !band_bad;
      if (band_bad) violation("osc_rnm: band code unknown while running");
    end
  end

endmodule
