// Track: two comparators with hysteresis on C1's node, and the 6-bit string DAC behind its RC
// filter into vtrk. Each comparator's edge moves to its other tap once it has switched. vtrk
// relaxes towards LSB_V * code with one time constant, solved exactly from one update to the next.
// The defaults are the schematic's figures at tt (benches/track.py).

`timescale 1ns / 1fs

module track_rnm #(
  parameter real HIGH_RISE_V = 1.1162,
  parameter real HIGH_FALL_V = 1.0797,
  parameter real LOW_FALL_V  = 0.5227,
  parameter real LOW_RISE_V  = 0.4849,
  parameter real LSB_V       = 0.028125,
  parameter real TAU_S       = 22.65e-6
) (
  input  real        zero,
  input  logic [5:0] code,
  output logic       high,
  output logic       low,
  output real        vtrk
);

  // Fine against TAU_S, so that a reader of vtrk sees its curve, not its steps
  localparam real TICK_NS = TAU_S * 1.0e9 / 100.0;
  localparam real SETTLED_V = 1.0e-7;

  real target;
  real last_ns;
  bit  moving;
  bit  started;
  bit  code_bad;

  initial begin
    if (!(HIGH_FALL_V < HIGH_RISE_V)) $fatal(1, "track_rnm: high must fall below where it rises");
    if (!(LOW_RISE_V < LOW_FALL_V)) $fatal(1, "track_rnm: low must rise below where it falls");
    if (!(LOW_FALL_V < HIGH_FALL_V)) $fatal(1, "track_rnm: the window is shut");
    high = 1'b0;
    low = 1'b0;
    code_bad = 1'b0;
    last_ns = 0.0;
    target = 0.0;
    vtrk = 0.0;
    moving = 1'b0;
    started = 1'b0;
    #0 compare();
  end

  // Comparators
  always @(zero) compare();

  task automatic compare();
    if (!high && zero > HIGH_RISE_V) high = 1'b1;
    else if (high && zero < HIGH_FALL_V) high = 1'b0;
    if (!low && zero < LOW_RISE_V) low = 1'b1;
    else if (low && zero > LOW_FALL_V) low = 1'b0;
  endtask

  // DAC and filter. The first known code sets vtrk at once, as the cell's operating point does.
  always @(code) begin
    advance();
    if (!started && !$isunknown(code)) begin
      started = 1'b1;
      target = LSB_V * code;
      vtrk = target;
    end else if ($isunknown(code)) begin
      if (!code_bad) $error("track_rnm: code unknown at %0t, vtrk holds its last level", $realtime);
      code_bad = 1'b1;
    end else begin
      code_bad = 1'b0;
      target = LSB_V * code;
    end
    moving = 1'b1;
    disable ticking;
  end

  // Ticks restart at each code change, so that they fall on whole steps of TICK_NS after it
  always begin : ticking
    wait (moving);
    #(TICK_NS);
    advance();
  end

  task automatic advance();
    real now;
    now = $realtime;
    vtrk = target + (vtrk - target) * $exp(-(now - last_ns) * 1.0e-9 / TAU_S);
    last_ns = now;
    if (vtrk - target < SETTLED_V && target - vtrk < SETTLED_V) begin
      vtrk = target;
      moving = 1'b0;
    end
  endtask

endmodule
