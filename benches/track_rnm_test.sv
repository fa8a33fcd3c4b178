// Known answers of the track model at its defaults: a code step's settling and the four comparator
// edges (track_rnm_test), and vtrk from power-up, under the hold and from a parent's settings
// (track_rnm_hold_test).

`timescale 1ns / 1fs

module track_rnm_test;

  localparam real HIGH_RISE_V = 1.1162;
  localparam real HIGH_FALL_V = 1.0797;
  localparam real LOW_FALL_V  = 0.5227;
  localparam real LOW_RISE_V  = 0.4849;
  localparam real LSB_V       = 0.028125;
  localparam real TAU_NS      = 150.0e3;
  localparam real HOLD_TAU_NS = 1.0e3;
  localparam real RAMP_STEP_V = 1.0e-4;

  real        zero;
  logic [5:0] code;
  logic       hold;
  logic       high;
  logic       low;
  real        vtrk;
  real        vtrk_slope;
  int         passed = 0;
  int         failed = 0;

  real high_rise_at = -1.0;
  real high_fall_at = -1.0;
  real low_rise_at = -1.0;
  real low_fall_at = -1.0;

  track_rnm dut (.zero, .code, .hold, .high, .low, .vtrk, .vtrk_slope);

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

    // The hold brings vtrk from 0 V to the code within a few of its time constants
    zero = 0.85;
    code = 6'd31;
    hold = 1'b1;
    #(20 * HOLD_TAU_NS);
    check("vtrk at code 31 under the hold", vtrk, 31 * LSB_V, 1.0e-6);
    check("high at the preset", high, 0.0, 0.1);
    check("low at the preset", low, 0.0, 0.1);

    // Code step through the filter: 63.2% of the step after one time constant, 95.0% after three.
    // vtrk moves on ticks that fall at those times, so each is read a nanosecond later.
    hold = 1'b0;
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


module track_rnm_hold_test;

  localparam real LSB_V       = 0.028125;
  localparam real TAU_NS      = 150.0e3;
  localparam real HOLD_TAU_NS = 1.0e3;

  real        zero = 0.85;
  logic [5:0] code;
  logic       hold;
  logic       high;
  logic       low;
  real        vtrk;
  real        vtrk_slope;
  int         passed = 0;
  int         failed = 0;

  track_rnm dut (.zero, .code, .hold, .high, .low, .vtrk, .vtrk_slope);

  task automatic check(string what, real got, real want, real tolerance);
    if (got > want - tolerance && got < want + tolerance) begin
      passed++;
    end else begin
      failed++;
      $display("track_rnm_hold_test: %s is %.6f, %.6f wanted", what, got, want);
    end
  endtask

  initial begin
    real mid;
    real left;

    // A parameter set that shuts the window must stop the run
    if ($test$plusargs("shut")) dut.configure(1.0, 1.05, 0.5, 0.45, LSB_V, 150.0e-6, 1.0e-6);

    // Power-up: vtrk starts at 0 V and follows the filter, not the first code
    mid = 32 * LSB_V;
    code = 6'd32;
    hold = 1'b0;
    #1;
    check("vtrk just after power-up", vtrk, 0.0, 1.0e-3);
    check("vtrk's slope just after power-up (V/s)", vtrk_slope, mid / (TAU_NS * 1.0e-9), 1.0);
    #(TAU_NS / 10);
    check("vtrk a tenth of the filter's time constant after power-up", vtrk, mid * (1.0 - $exp(-0.1)), 1.0e-6);

    // The hold from there: the rest of the way with its own time constant
    hold = 1'b1;
    #1;
    left = mid - vtrk;
    #(HOLD_TAU_NS);
    check("the gap one hold time constant after the hold rises", (mid - vtrk) / left, $exp(-1.0), 1.0e-3);
    #(4 * HOLD_TAU_NS);
    check("the gap five hold time constants after the hold rises", (mid - vtrk) / left, $exp(-5.0), 1.0e-3);

    // Released part way: the filter's time constant again, the same code
    code = 6'd40;
    #(HOLD_TAU_NS / 2);
    hold = 1'b0;
    #1;
    left = 40 * LSB_V - vtrk;
    #(TAU_NS / 2);
    check("the gap half a filter time constant after the release", (40 * LSB_V - vtrk) / left, $exp(-0.5), 1.0e-3);

    // A restart from code 63 settled: the hold and mid-code together
    dut.settle_at(6'd63);
    check("vtrk settled at code 63", vtrk, 63 * LSB_V, 1.0e-9);
    hold = 1'b1;
    code = 6'd32;
    #(5 * HOLD_TAU_NS + 1);
    check("vtrk five hold time constants from 63 to 32", (vtrk - mid) / (31 * LSB_V), $exp(-5.0), 1.0e-3);

    // The same from code 0
    dut.settle_at(6'd0);
    #(5 * HOLD_TAU_NS);
    check("vtrk five hold time constants from 0 to 32", (mid - vtrk) / mid, $exp(-5.0), 1.0e-3);
    #(20 * HOLD_TAU_NS);
    check("vtrk settled at mid-code under the hold", vtrk, mid, 1.0e-6);

    // A parent's settings: a 26.72 mV step and edges a tenth of a volt lower
    dut.configure(1.0162, 0.9797, 0.4227, 0.3849, 0.02672, 150.0e-6, 2.0e-6);
    #(30 * 2.0e3);
    check("vtrk at mid-code with the parent's step", vtrk, 32 * 0.02672, 1.0e-6);
    zero = 1.02;
    #1;
    check("high above the parent's rising edge", high, 1.0, 0.1);
    zero = 0.99;
    #1;
    check("high inside the parent's hysteresis", high, 1.0, 0.1);
    zero = 0.97;
    #1;
    check("high below the parent's falling edge", high, 0.0, 0.1);

    $display("track_rnm_hold_test: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
