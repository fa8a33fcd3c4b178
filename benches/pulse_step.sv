// The models' detector, pump and filter with the varactor's load, driven by ref and fb edges read
// from a file. Each line of +edges= is "ref T" or "fb T" (a rising edge at the detector) or "mark T"
// (a time to record), T in seconds and ascending within each kind. The filter starts in lock at
// +lpf_start_v.
//
// Trace: "V time vtune vc1 charge" at each mark, charge being the pump's since time zero; the last
// line is "RESULT violations N".

`timescale 1ns / 1fs

module pulse_step;

  localparam int  MOST = 64;
  localparam real HIGH_NS = 5.0;

  logic ref_clk = 1'b0;
  logic fb = 1'b0;
  logic up;
  logic dn;
  logic wide;
  logic smp;
  real  icp;
  real  cvar;
  real  vc1;
  real  vtune;
  real  vtune_slope;

  real  ref_ns[$];
  real  fb_ns[$];
  real  mark_ns[$];
  real  stop_ns;
  real  charge = 0.0;
  real  charge_s = 0.0;
  real  charge_i = 0.0;
  int   trace;

  pfdcp_rnm detector (.ref_clk, .fb, .en(1'b1), .up, .dn, .wide, .icp);

  lpf_rnm filter (.ref_clk, .icp, .preset(1'b0), .cvar, .vc1, .vtune, .vtune_slope, .smp);

  varactor_rnm varactor (.vtune, .cvar);

  // Edge list
  initial begin : edges
    string path;
    string kind;
    real   at;
    int    handle;
    int    fields;

    if (!$value$plusargs("trace=%s", path)) $fatal(1, "pulse_step: no +trace");
    trace = $fopen(path, "w");
    if (trace == 0) $fatal(1, "pulse_step: cannot write %s", path);
    if (!$value$plusargs("edges=%s", path)) $fatal(1, "pulse_step: no +edges");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "pulse_step: cannot open %s", path);
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%s %g\n", kind, at);
      if (fields != 2) $fatal(1, "pulse_step: unreadable line in %s", path);
      if (kind == "ref") ref_ns.push_back(at * 1.0e9);
      else if (kind == "fb") fb_ns.push_back(at * 1.0e9);
      else if (kind == "mark") mark_ns.push_back(at * 1.0e9);
      else $fatal(1, "pulse_step: unknown input %s in %s", kind, path);
    end
    $fclose(handle);
    if (ref_ns.size() < 2 || ref_ns.size() > MOST || fb_ns.size() > MOST || mark_ns.size() < 1)
      $fatal(1, "pulse_step: %0d ref and %0d fb edges, %0d marks", ref_ns.size(), fb_ns.size(), mark_ns.size());
    stop_ns = mark_ns[mark_ns.size() - 1] + 0.5;
  end

  initial begin
    #0.001;
    foreach (ref_ns[k]) begin
      if (ref_ns[k] <= $realtime) $fatal(1, "pulse_step: ref edges out of order");
      #(ref_ns[k] - $realtime);
      ref_clk = 1'b1;
      #(HIGH_NS);
      ref_clk = 1'b0;
    end
  end

  initial begin
    #0.001;
    foreach (fb_ns[k]) begin
      if (fb_ns[k] <= $realtime) $fatal(1, "pulse_step: fb edges out of order");
      #(fb_ns[k] - $realtime);
      fb = 1'b1;
      #(HIGH_NS);
      fb = 1'b0;
    end
  end

  // Pump charge, exact for a current that holds between changes
  always @(icp) begin
    charge = charge + charge_i * ($realtime * 1.0e-9 - charge_s);
    charge_s = $realtime * 1.0e-9;
    charge_i = icp;
  end

  initial begin
    #0.001;
    foreach (mark_ns[k]) begin
      if (mark_ns[k] <= $realtime) $fatal(1, "pulse_step: marks out of order");
      #(mark_ns[k] - $realtime);
      // the filter's outputs change only when it solves, so it is brought up to the mark
      filter.advance();
      $fdisplay(trace, "V %.15e %.12f %.12f %.9e", $realtime * 1.0e-9, vtune, vc1,
                charge + charge_i * ($realtime * 1.0e-9 - charge_s));
    end
  end

  initial begin
    #0.002;
    wait (stop_ns > 0.0);
    #(stop_ns - $realtime);
    $fdisplay(trace, "RESULT violations %0d", rnm_params::violations);
    $fclose(trace);
    $finish;
  end

endmodule
