// LC oscillator in the phase domain, from the measured table f(band, v) of its corner, read
// between its points on straight lines and held flat beyond its ends. The tank follows v_eff,
// vtune seen through the varactor gates' lag: a share a at once and the rest with tau
// (V_eff/V = (1 + a s tau) / (1 + s tau)). The tracking section adds its move from mid-code, read
// the same way from its own table over vtrk, and drift_hz is added on top.
// The phase is held as its value, frequency and chirp at the last change of band, vtune, vtrk or
// their slopes, and every tau/20 while v_eff is more than a microvolt from vtune, so a reader
// gets the phase at any later time without an edge being simulated. Between changes vtune and
// vtrk are taken as linear and v_eff as linear from its slope, which makes the phase a quadratic
// in time.

`timescale 1ns / 1fs

module osc_rnm (
  input  logic [3:0] band,
  input  real        vtune,
  input  real        vtune_slope,
  input  real        vtrk,
  input  real        vtrk_slope,
  input  real        drift_hz,
  input  logic       run,
  output real        phase,
  output real        freq,
  output real        chirp,
  output real        stamp,
  output logic       changed
);

  import rnm_params::*;

  // Rounding slack of the vtune range check, and the lag taken as settled
  localparam real SLACK_V = 1.0e-6;
  localparam real SETTLED_V = 1.0e-6;
  localparam int  TICKS_PER_LAG = 20;

  real grid[];
  real table_hz[];
  real vdd;
  int  points;
  bit  vtune_bad = 1'b0;
  bit  band_bad = 1'b0;

  // Tracking section: frequency over vtrk at the set's band and vtune, and its value at mid-code
  real track_grid[];
  real track_hz[];
  real track_middle;
  int  track_points;
  real track_at_v = -1.0;
  real track_move_hz;
  real track_gain_hz;

  // Lag: share at once, time constant, and vtune less its lowpass at the stamp
  real share;
  real lag_s;
  real tick_ns;
  real lag_v;
  real held_v;
  real held_slope;
  real updated_ns;
  bit  lagging;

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
    // Sets without the tracking runs have no tracking section, and vtrk then moves nothing
    track_points = count("oscillator.track_vtrk_v");
    if (track_points == 1) $fatal(1, "osc_rnm: the tracking table needs two points or more");
    if (track_points != count("oscillator.track_hz")) $fatal(1, "osc_rnm: the tracking table's columns differ in length");
    track_grid = new[track_points];
    track_hz = new[track_points];
    foreach (track_grid[k]) begin
      track_grid[k] = get($sformatf("oscillator.track_vtrk_v.%0d", k));
      track_hz[k] = get($sformatf("oscillator.track_hz.%0d", k));
      if (k > 0 && track_grid[k] <= track_grid[k - 1]) $fatal(1, "osc_rnm: the vtrk grid must ascend");
    end
    track_middle = track_points > 0 ? track_frequency(vdd / 2.0) : 0.0;
    // Sets without the step run's fit have no lag
    share = 1.0;
    lag_s = 0.0;
    if (has("oscillator.lag_s")) begin
      share = get("oscillator.step_share");
      lag_s = get("oscillator.lag_s");
      if (!(share > 0.0 && share <= 1.0) || !(lag_s > 0.0)) $fatal(1, "osc_rnm: step share or lag out of range");
    end
    tick_ns = lag_s * 1.0e9 / TICKS_PER_LAG;
    lag_v = 0.0;
    held_v = 0.0;
    held_slope = 0.0;
    updated_ns = 0.0;
    lagging = 1'b0;
    phase = 0.0;
    freq = 0.0;
    chirp = 0.0;
    stamp = 0.0;
    changed = 1'b0;
  end

  // Table segment holding v
  function automatic int segment(real v);
    int k = 0;
    while (k < points - 2 && v > grid[k + 1]) k++;
    return k;
  endfunction

  // Never extended past the measured range: the tank's gain falls off towards the rails
  function automatic bit outside(real v);
    return v <= grid[0] || v >= grid[points - 1];
  endfunction

  function automatic real frequency(int code, real v);
    int  k;
    real f0;
    real f1;
    if (v <= grid[0]) return table_hz[code * points];
    if (v >= grid[points - 1]) return table_hz[code * points + points - 1];
    k = segment(v);
    f0 = table_hz[code * points + k];
    f1 = table_hz[code * points + k + 1];
    return f0 + (f1 - f0) * (v - grid[k]) / (grid[k + 1] - grid[k]);
  endfunction

  function automatic real gain(int code, real v);
    int k = segment(v);
    if (outside(v)) return 0.0;
    return (table_hz[code * points + k + 1] - table_hz[code * points + k]) / (grid[k + 1] - grid[k]);
  endfunction

  // The tracking section's table, held flat beyond its ends like the band's
  function automatic real track_frequency(real v);
    int k = 0;
    if (v <= track_grid[0]) return track_hz[0];
    if (v >= track_grid[track_points - 1]) return track_hz[track_points - 1];
    while (k < track_points - 2 && v > track_grid[k + 1]) k++;
    return track_hz[k] + (track_hz[k + 1] - track_hz[k]) * (v - track_grid[k]) / (track_grid[k + 1] - track_grid[k]);
  endfunction

  function automatic real track_move(real v);
    return track_points > 0 ? track_frequency(v) - track_middle : 0.0;
  endfunction

  function automatic real track_gain(real v);
    int k = 0;
    if (track_points == 0 || v <= track_grid[0] || v >= track_grid[track_points - 1]) return 0.0;
    while (k < track_points - 2 && v > track_grid[k + 1]) k++;
    return (track_hz[k + 1] - track_hz[k]) / (track_grid[k + 1] - track_grid[k]);
  endfunction

  // Phase in cycles at time t (s), for the divider and the benches
  function automatic real phase_at(real t);
    real dt = t - stamp;
    return phase + freq * dt + 0.5 * chirp * dt * dt;
  endfunction

  // vtune less its lowpass after dt (s), with vtune moving at the held slope since the stamp
  function automatic real lag_after(real dt);
    real ramp = held_slope * lag_s;
    return ramp + (lag_v - ramp) * $exp(-dt / lag_s);
  endfunction

  always @(band or vtune or vtune_slope or vtrk or vtrk_slope or drift_hz or run) evaluate();

  // Re-evaluation while v_eff moves on its own, one tick after the last update
  always begin : ticks
    wait (lagging);
    if ($realtime - updated_ns >= 0.999 * tick_ns) evaluate();
    else #(updated_ns + tick_ns - $realtime);
  end

  task automatic evaluate();
    real now;
    real v_eff;
    real v_eff_slope;
    now = $realtime * 1.0e-9;
    phase = phase_at(now);

    // A jump of vtune passes on to the lag whole, since its lowpass is continuous. The benches set
    // their starting state at time zero, and it starts settled.
    if (lag_s > 0.0) begin
      lag_v = now > 0.0 ? lag_after(now - stamp) + vtune - (held_v + held_slope * (now - stamp)) : 0.0;
      held_v = vtune;
      held_slope = vtune_slope;
    end
    stamp = now;
    updated_ns = $realtime;
    lagging = (1.0 - share) * (lag_v < 0.0 ? -lag_v : lag_v) > SETTLED_V;
    v_eff = vtune - (1.0 - share) * lag_v;
    v_eff_slope = lag_s > 0.0 ? share * vtune_slope + (1.0 - share) * lag_v / lag_s : vtune_slope;

    if (run === 1'b1 && !$isunknown(band)) begin
      // vtrk moves far less often than vtune, so its table is read again only when it has
      if (vtrk != track_at_v) begin
        track_at_v = vtrk;
        track_move_hz = track_move(vtrk);
        track_gain_hz = track_gain(vtrk);
      end
      freq = frequency(band, v_eff) + track_move_hz + drift_hz;
      chirp = gain(band, v_eff) * v_eff_slope + track_gain_hz * vtrk_slope;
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
  endtask

endmodule
