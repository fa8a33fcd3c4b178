// Known answers of the track model at its defaults: a code step's settling and the four comparator edges.

`timescale 1ns / 1fs

module track_rnm_test;

  localparam real HIGH_RISE_V = 1.1162;
  localparam real HIGH_FALL_V = 1.0797;
  localparam real LOW_FALL_V  = 0.5227;
  localparam real LOW_RISE_V  = 0.4849;
  localparam real LSB_V       = 0.028125;
  localparam real TAU_NS      = 22.65e3;
  localparam real RAMP_STEP_V = 1.0e-4;

  real        zero;
  logic [5:0] code;
  logic       high;
  logic       low;
  real        vtrk;
  int         passed = 0;
  int         failed = 0;

  real high_rise_at = -1.0;
  real high_fall_at = -1.0;
  real low_rise_at = -1.0;
  real low_fall_at = -1.0;

  track_rnm dut (.zero, .code, .high, .low, .vtrk);

  always @(posedge high) high_rise_at = zero;
  always @(negedge high) high_fall_at = zero;
  always @(posedge low) low_rise_at = zero;
  always @(negedge low) low_fall_at = zero;

  task automatic check(string what, real got, real want, real tolerance);
    if (got > want - tolerance && got < want + tolerance) begin
      passed++;
    end else begin
      failed++;
      $display("track_rnm_test: %s is %.6f, %.6f wanted", what, got, want);
    end
  endtask

  task automatic ramp(real to);
    while (zero < to - RAMP_STEP_V / 2 || zero > to + RAMP_STEP_V / 2) begin
      zero = zero < to ? zero + RAMP_STEP_V : zero - RAMP_STEP_V;
      #10;
    end
  endtask

  initial begin
    real start;

    zero = 0.85;
    code = 6'd31;
    #1000;
    check("vtrk at code 31", vtrk, 31 * LSB_V, 1.0e-6);
    check("high at the preset", high, 0.0, 0.1);
    check("low at the preset", low, 0.0, 0.1);

    // Code step: 63.2% of the step after one time constant, 95.0% after three. vtrk moves on
    // ticks that fall at those times, so each is read a nanosecond later.
    start = vtrk;
    code = 6'd32;
    #(TAU_NS + 1);
    check("vtrk one time constant after 31 to 32", (vtrk - start) / LSB_V, 0.6321, 0.001);
    #(2 * TAU_NS);
    check("vtrk three time constants after 31 to 32", (vtrk - start) / LSB_V, 0.9502, 0.001);
    #(20 * TAU_NS);
    check("vtrk settled at code 32", vtrk, 32 * LSB_V, 1.0e-6);

    // Edges from slow ramps: up past high's edge, down past low's, and back up
    ramp(1.3);
    ramp(0.3);
    ramp(0.85);
    check("zero at high's rise", high_rise_at, HIGH_RISE_V, 2 * RAMP_STEP_V);
    check("zero at high's fall", high_fall_at, HIGH_FALL_V, 2 * RAMP_STEP_V);
    check("zero at low's rise", low_rise_at, LOW_RISE_V, 2 * RAMP_STEP_V);
    check("zero at low's fall", low_fall_at, LOW_FALL_V, 2 * RAMP_STEP_V);

    $display("track_rnm_test: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
