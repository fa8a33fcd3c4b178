// Loop filter with the sampled third pole, the strong preset and the vc1 clamp. R3 joins vc1 to
// vtune only while the sampling switch is closed (sample_start_s to sample_stop_s after each ref
// edge), and the preset drives C1's node towards preset_v with preset_tau_s on the whole filter.
// The network is solved by the trapezoidal rule at each input change and every STEP_NS while the
// switch is closed, the only time vtune moves.

`timescale 1ns / 1fs

module lpf_rnm (
  input  logic ref_clk,
  input  real  icp,
  input  logic preset,
  input  real  cvar,
  output real  vc1,
  output real  vtune,
  output real  vtune_slope,
  output logic smp
);

  import rnm_params::*;

  // Far below every time constant of the network (the shortest, R3 with C2 and C3, is over 5 ns)
  localparam real STEP_NS = 0.25;

  real r1;
  real c1;
  real c2;
  real r3;
  real c3;
  real sample_start;
  real sample_stop;
  real preset_v;
  real preset_g;
  real clamp_v;
  real vdd;

  // State and the inputs that held since the last solve
  real vc1_top;
  real last_s;
  real current;
  bit  presetting;
  bit  closed;

  initial begin : setup
    real start_v;

    r1 = get("filter.r1_ohm");
    c1 = get("filter.c1_f");
    c2 = get("filter.c2_f");
    r3 = get("filter.r3_ohm");
    c3 = get("filter.c3_f");
    sample_start = get("filter.sample_start_s");
    sample_stop = get("filter.sample_stop_s");
    preset_v = get("filter.preset_v");
    preset_g = (c1 + c2 + c3) / get("filter.preset_tau_s");
    clamp_v = get("filter.clamp_v");
    vdd = get("vdd");
    if (sample_stop <= sample_start) $fatal(1, "lpf_rnm: the switch must open after it closes");

    // +lpf_start_v=V starts every capacitor at V, for benches that start in lock
    if (!$value$plusargs("lpf_start_v=%g", start_v)) start_v = 0.0;
    vc1_top = start_v;
    vc1 = start_v;
    vtune = start_v;
    vtune_slope = 0.0;
    last_s = 0.0;
    current = 0.0;
    presetting = 1'b0;
    closed = 1'b0;
    smp = 1'b0;
  end

  // Sampling switch
  always @(posedge ref_clk) begin
    smp <= #(sample_start * 1.0e9) 1'b1;
    smp <= #(sample_stop * 1.0e9) 1'b0;
  end

  always @(posedge smp) begin
    while (smp) begin
      #(STEP_NS);
      if (smp) advance();
    end
  end

  always @(icp or preset or smp) advance();

  // Advance from last_s to now with the held inputs, then take the new ones
  task automatic advance();
    real now;
    real h;
    real g1;
    real g3;
    real gp;
    real ct;
    real a11, a12, a21, a22, a23, a32, a33;
    real b1, b2, b3;
    real x1, x2, x3;
    real m;

    now = $realtime * 1.0e-9;
    h = now - last_s;
    if (h > 0.0) begin
      g1 = 1.0 / r1;
      g3 = closed ? 1.0 / r3 : 0.0;
      gp = presetting ? preset_g : 0.0;
      ct = c3 + cvar;

      // (C/h + G/2) x1 = (C/h - G/2) x0 + b, a tridiagonal system
      a11 = c1 / h + 0.5 * (g1 + gp);
      a12 = -0.5 * g1;
      a21 = -0.5 * g1;
      a22 = c2 / h + 0.5 * (g1 + g3);
      a23 = -0.5 * g3;
      a32 = -0.5 * g3;
      a33 = ct / h + 0.5 * g3;
      b1 = (c1 / h - 0.5 * (g1 + gp)) * vc1_top + 0.5 * g1 * vc1 + gp * preset_v;
      b2 = 0.5 * g1 * vc1_top + (c2 / h - 0.5 * (g1 + g3)) * vc1 + 0.5 * g3 * vtune + current;
      b3 = 0.5 * g3 * vc1 + (ct / h - 0.5 * g3) * vtune;

      m = a21 / a11;
      a22 = a22 - m * a12;
      b2 = b2 - m * b1;
      m = a32 / a22;
      a33 = a33 - m * a23;
      b3 = b3 - m * b2;
      x3 = b3 / a33;
      x2 = (b2 - a23 * x3) / a22;
      x1 = (b1 - a12 * x2) / a11;

      vc1_top = x1;
      vc1 = x2;
      vtune = x3;
    end

    // Clamp from below, supply above. Nothing drives a node past vdd, so a step that the pump
    // took past it is cut back on every node.
    if (vc1 < clamp_v) vc1 = clamp_v;
    if (vc1 > vdd) vc1 = vdd;
    if (vtune > vdd) vtune = vdd;
    if (vc1_top > vdd) vc1_top = vdd;

    // The pump has no headroom left at the rails
    last_s = now;
    current = icp;
    if ((vc1 >= vdd && current > 0.0) || (vc1 <= 0.0 && current < 0.0)) current = 0.0;
    presetting = preset === 1'b1;
    closed = smp === 1'b1;
    vtune_slope = closed ? (vc1 - vtune) / (r3 * (c3 + cvar)) : 0.0;
  endtask

endmodule
