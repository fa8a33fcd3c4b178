// Track: two comparators with hysteresis on C1's node, and the 6-bit DAC behind its RC filter
// into vtrk. Each comparator's edge moves to its other tap once it has switched. vtrk
// relaxes towards LSB_V * code with TAU_S, or with HOLD_TAU_S while hold bypasses the filter's
// resistor, solved exactly from one update to the next. It starts at 0 V, as at power-up.
// The defaults are the schematic's edges and LSB at tt; configure() takes a parameter set's.

`timescale 1ns / 1fs

module track_rnm #(
  parameter real HIGH_RISE_V = 1.1162,
  parameter real HIGH_FALL_V = 1.0797,
  parameter real LOW_FALL_V  = 0.5227,
  parameter real LOW_RISE_V  = 0.4849,
  parameter real LSB_V       = 0.028125,
  parameter real TAU_S       = 150.0e-6,
  parameter real HOLD_TAU_S  = 1.0e-6
) (
  input  real        zero,
  input  logic [5:0] code,
  input  logic       hold,
  output logic       high,
  output logic       low,
  output real        vtrk,
  output real        vtrk_slope
);

  // Ticks of a hundredth of the time constant in use, so that a reader sees vtrk's curve
  localparam int  TICKS_PER_TAU = 100;
  localparam real SETTLED_V = 1.0e-7;

  // Initialised where declared, since the code may arrive before any initial block has run
  real high_rise = HIGH_RISE_V;
  real high_fall = HIGH_FALL_V;
  real low_fall = LOW_FALL_V;
  real low_rise = LOW_RISE_V;
  real lsb = LSB_V;
  real tau = TAU_S;
  real hold_tau = HOLD_TAU_S;
  real in_use = TAU_S;

  real target = 0.0;
  real last_ns = 0.0;
  bit  moving = 1'b0;
  bit  code_bad = 1'b0;

  initial begin
    check_settings(HIGH_RISE_V, HIGH_FALL_V, LOW_FALL_V, LOW_RISE_V, LSB_V, TAU_S, HOLD_TAU_S);
    high = 1'b0;
    low = 1'b0;
    // Inputs that held their values from the start give no event
    #0 compare();
    retarget();
  end

  function automatic void check_settings(real rise_high, real fall_high, real fall_low, real rise_low, real step_v,
                                         real tau_s, real hold_tau_s);
    if (!(fall_high < rise_high)) $fatal(1, "track_rnm: high must fall below where it rises");
    if (!(rise_low < fall_low)) $fatal(1, "track_rnm: low must rise below where it falls");
    if (!(fall_low < fall_high)) $fatal(1, "track_rnm: the window is shut");
    if (!(step_v > 0.0) || !(tau_s > 0.0) || !(hold_tau_s > 0.0))
      $fatal(1, "track_rnm: LSB and time constants must be positive");
  endfunction

  // Settings from a parameter set. A parent calls this at time 0, maybe after the first code.
  task automatic configure(real rise_high, real fall_high, real fall_low, real rise_low, real step_v,
                           real tau_s, real hold_tau_s);
    check_settings(rise_high, fall_high, fall_low, rise_low, step_v, tau_s, hold_tau_s);
    high_rise = rise_high;
    high_fall = fall_high;
    low_fall = fall_low;
    low_rise = rise_low;
    lsb = step_v;
    tau = tau_s;
    hold_tau = hold_tau_s;
    retarget();
    compare();
  endtask

  // vtrk placed at a code's level as if settled there, for benches that start in lock or place the
  // track; it then moves on towards the present code
  task automatic settle_at(logic [5:0] start_code);
    vtrk = lsb * start_code;
    last_ns = $realtime;
    retarget();
  endtask

  // Comparators
  always @(zero) compare();

  task automatic compare();
    if (!high && zero > high_rise) high = 1'b1;
    else if (high && zero < high_fall) high = 1'b0;
    if (!low && zero < low_rise) low = 1'b1;
    else if (low && zero > low_fall) low = 1'b0;
  endtask

  function automatic real tau_now();
    return hold === 1'b1 ? hold_tau : tau;
  endfunction

  // DAC and filter. A change of hold is brought up to now with the old time constant first.
  always @(code or hold) retarget();

  task automatic retarget();
    advance();
    if ($isunknown(code)) begin
      if (!code_bad && $realtime > 0.0) $error("track_rnm: code unknown at %0t, vtrk holds its last level", $realtime);
      code_bad = 1'b1;
    end else begin
      code_bad = 1'b0;
      target = lsb * code;
    end
    in_use = tau_now();
    moving = vtrk != target;
    update_slope();
    disable ticking;
  endtask

  // Ticks restart at each change, so that they fall on whole steps after it
  always begin : ticking
    wait (moving);
    #(in_use * 1.0e9 / TICKS_PER_TAU);
    advance();
    update_slope();
  end

  task automatic advance();
    real now;
    now = $realtime;
    vtrk = target + (vtrk - target) * $exp(-(now - last_ns) * 1.0e-9 / in_use);
    last_ns = now;
    if (vtrk - target < SETTLED_V && target - vtrk < SETTLED_V) begin
      vtrk = target;
      moving = 1'b0;
    end
  endtask

  task automatic update_slope();
    vtrk_slope = moving ? (target - vtrk) / in_use : 0.0;
  endtask

endmodule
