// Loop filter with the sampled third pole, the strong preset and the vc1 clamp. R3 joins vc1 to
// vtune only while the sampling switch is closed (sample_start_s to sample_stop_s after each ref
// edge), and the preset drives C1's node towards preset_v with preset_tau_s on the whole filter.
// The varactor's gates hang on vtune as a branch that lags (oscillator.lag_s). The network is
// solved by the trapezoidal rule at each input change, every STEP_NS while the switch is closed,
// and every lag/20 while it is open and the gates are still relaxing. zero is C1's node, which the
// track's comparators watch.

`timescale 1ns / 1fs

module lpf_rnm (
  input  logic ref_clk,
  input  real  icp,
  input  logic preset,
  input  real  cvar,
  output real  vc1,
  output real  zero,
  output real  vtune,
  output real  vtune_slope,
  output logic smp
);

  import rnm_params::*;

  // Far below every time constant of the network (the shortest, R3 with C2 and C3, is over 5 ns)
  localparam real STEP_NS = 0.25;
  localparam real GATE_SETTLED_V = 1.0e-6;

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
  real switch_charge;
  real vdd;

  // The varactor gates' branch from vtune: C_var to the gate, the gate held by C_g and R_g to its bias
  bit  branch;
  real share;
  real lag_s;
  real tick_ns;

  // State and the inputs that held since the last solve (gate is its deviation from the bias)
  real gate;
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
    switch_charge = get("filter.switch_charge_c");
    vdd = get("vdd");
    if (sample_stop <= sample_start) $fatal(1, "lpf_rnm: the switch must open after it closes");

    // +lpf_start_v=V starts every capacitor at V, for benches that start in lock
    if (!$value$plusargs("lpf_start_v=%g", start_v)) start_v = 0.0;
    vc1_top = start_v;
    zero = start_v;
    vc1 = start_v;
    vtune = start_v;
    vtune_slope = 0.0;
    last_s = 0.0;
    current = 0.0;
    presetting = 1'b0;
    closed = 1'b0;
    smp = 1'b0;
  end

  initial begin : branch_setup
    branch = has("oscillator.lag_s");
    share = branch ? get("oscillator.step_share") : 1.0;
    lag_s = branch ? get("oscillator.lag_s") : 0.0;
    if (branch && (!(share > 0.0 && share < 1.0) || !(lag_s > 0.0)))
      $fatal(1, "lpf_rnm: the varactor branch needs a step share inside 0 to 1 and a positive lag");
    tick_ns = lag_s * 1.0e9 / 20.0;
    gate = 0.0;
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

  // The switch's charge lands on vtune as it closes, shared with the gates as a fast step is. The
  // solve is brought up to now first, and once more after, so that vtune's slope holds the step.
  always @(posedge smp) begin : injection
    real step;
    advance();
    step = switch_charge / (c3 + cvar * share);
    vtune = vtune + step;
    gate = gate + (1.0 - share) * step;
    advance();
  end

  // With the switch open vtune still moves while the gates relax, by the charge they draw from C3
  always begin : relax
    wait (branch && !closed && (gate > GATE_SETTLED_V || gate < -GATE_SETTLED_V));
    #(tick_ns);
    if (!closed) advance();
  end

  // Factors of the trapezoidal system, kept while the step, the switch, the preset and the varactor's
  // load stay as they were; every closed stretch repeats one step
  real key_h = -1.0;
  bit  key_closed;
  bit  key_presetting;
  real key_cvar;
  real f11, f12, f22, f23, f33, f34, f44;
  real m1, m2, m3;
  real k1, k2, k3, k4;
  real half_g1, half_g3, preset_drive;
  real slope_cvar = -1.0;
  real gate_load, gate_pull, slope_det, slope_r3ct;

  task automatic factor(real h);
    real g1;
    real g3;
    real gp;
    real ct;
    real cg;
    real gr;
    real a21;
    real a32;
    real a43;

    key_h = h;
    key_closed = closed;
    key_presetting = presetting;
    key_cvar = cvar;
    g1 = 1.0 / r1;
    g3 = closed ? 1.0 / r3 : 0.0;
    gp = presetting ? preset_g : 0.0;
    ct = c3 + cvar;
    cg = branch ? cvar * share / (1.0 - share) : 0.0;
    gr = branch ? (cvar + cg) / lag_s : 0.0;

    // (C/h + G/2) x1 = (C/h - G/2) x0 + b, a tridiagonal system; the gate's row is 0 = 0 without the branch
    f11 = c1 / h + 0.5 * (g1 + gp);
    f12 = -0.5 * g1;
    a21 = -0.5 * g1;
    f22 = c2 / h + 0.5 * (g1 + g3);
    f23 = -0.5 * g3;
    a32 = -0.5 * g3;
    f33 = ct / h + 0.5 * g3;
    f34 = branch ? -cvar / h : 0.0;
    a43 = f34;
    f44 = branch ? (cvar + cg) / h + 0.5 * gr : 1.0;
    k1 = c1 / h - 0.5 * (g1 + gp);
    k2 = c2 / h - 0.5 * (g1 + g3);
    k3 = ct / h - 0.5 * g3;
    k4 = (cvar + cg) / h - 0.5 * gr;
    half_g1 = 0.5 * g1;
    half_g3 = 0.5 * g3;
    preset_drive = gp * preset_v;

    m1 = a21 / f11;
    f22 = f22 - m1 * f12;
    m2 = a32 / f22;
    f33 = f33 - m2 * f23;
    m3 = a43 / f33;
    f44 = f44 - m3 * f34;
  endtask

  // Advance from last_s to now with the held inputs, then take the new ones
  task automatic advance();
    real now;
    real h;
    real ct;
    real cg;
    real gr;
    real det;
    real b1, b2, b3, b4;
    real x1, x2, x3, x4;

    now = $realtime * 1.0e-9;
    h = now - last_s;
    if (h > 0.0) begin
      if (h != key_h || closed != key_closed || presetting != key_presetting || cvar != key_cvar) factor(h);
      b1 = k1 * vc1_top + half_g1 * vc1 + preset_drive;
      b2 = half_g1 * vc1_top + k2 * vc1 + half_g3 * vtune + current;
      b3 = half_g3 * vc1 + k3 * vtune + f34 * gate;
      b4 = branch ? f34 * vtune + k4 * gate : 0.0;
      b2 = b2 - m1 * b1;
      b3 = b3 - m2 * b2;
      b4 = b4 - m3 * b3;
      x4 = b4 / f44;
      x3 = (b3 - f34 * x4) / f33;
      x2 = (b2 - f23 * x3) / f22;
      x1 = (b1 - f12 * x2) / f11;

      vc1_top = x1;
      vc1 = x2;
      vtune = x3;
      gate = x4;
    end

    // Clamp from below, supply above. Nothing drives a node past vdd, so a step that the pump
    // took past it is cut back on every node.
    if (vc1 < clamp_v) vc1 = clamp_v;
    if (vc1 > vdd) vc1 = vdd;
    if (vtune > vdd) vtune = vdd;
    if (vc1_top > vdd) vc1_top = vdd;
    zero = vc1_top;

    // The pump has no headroom left at the rails
    last_s = now;
    current = icp;
    if ((vc1 >= vdd && current > 0.0) || (vc1 <= 0.0 && current < 0.0)) current = 0.0;
    presetting = preset === 1'b1;
    closed = smp === 1'b1;

    // vtune's slope from the node's and the gate's rows together
    if (cvar != slope_cvar) begin
      slope_cvar = cvar;
      cg = branch ? cvar * share / (1.0 - share) : 0.0;
      gr = branch ? (cvar + cg) / lag_s : 0.0;
      ct = c3 + cvar;
      det = branch ? ct * (cvar + cg) - cvar * cvar : ct;
      gate_load = cvar + cg;
      gate_pull = cvar * gr;
      slope_det = det;
      slope_r3ct = r3 * ct;
    end
    if (branch)
      vtune_slope = (gate_load * (closed ? (vc1 - vtune) / r3 : 0.0) - gate_pull * gate) / slope_det;
    else
      vtune_slope = closed ? (vc1 - vtune) / slope_r3ct : 0.0;
  endtask

endmodule
