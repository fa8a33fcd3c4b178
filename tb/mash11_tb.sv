// Self-checking testbench for mash11, one instance on each clock edge.

`timescale 1ns / 1ps

module mash11_tb;

  localparam int MODULUS = 65536;

  logic        clk = 1'b0;
  logic        clock_running = 1'b0;
  logic        rst_n;
  logic [4:0]  n_int = 5'd24;
  logic [15:0] frac = '0;
  logic        frac_en = 1'b0;
  logic [3:0]  p_rising;
  logic [3:0]  p_falling;

  mash11 dut_rising (
    .clk, .rst_n, .n_int, .frac, .frac_en, .p(p_rising)
  );

  mash11 #(.CLOCK_EDGE("falling")) dut_falling (
    .clk, .rst_n, .n_int, .frac, .frac_en, .p(p_falling)
  );

  always #5 if (clock_running) clk = ~clk;

  // Results
  `include "check.svh"

  // Edge discipline
  // p must move only in the time step of its own clock edge while out of reset.
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;
  int      rising_off_edge = 0;
  int      falling_off_edge = 0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;
  always @(p_rising)  if (rst_n && $realtime != last_rise) rising_off_edge++;
  always @(p_falling) if (rst_n && $realtime != last_fall) falling_off_edge++;

  // Register logic refuses a fraction with integer 25
  int illegal_settings = 0;

  always @(n_int or frac)
    if (n_int == 5'd25 && frac != 0) illegal_settings++;

  // Run one setting
  // Both instances are sampled half a cycle after their own edge. The first sample is the first
  // edge after reset or frac_en, where the window of 65536 outputs sums to frac exactly.
  int unsigned ratio_sum;
  int          out_of_range;
  int          unknown;
  int          mismatch;
  longint      error_sum;
  longint      error_double_sum;
  longint      error_double_peak;

  task automatic run_cycles(input int cycles);
    int ratio_rising;
    int ratio_falling;

    ratio_sum = 0;
    out_of_range = 0;
    unknown = 0;
    mismatch = 0;
    error_sum = 0;
    error_double_sum = 0;
    error_double_peak = 0;

    repeat (cycles) begin
      @(posedge clk);
      ratio_falling = 16 + p_falling;
      if ($isunknown(p_falling)) unknown++;

      @(negedge clk);
      ratio_rising = 16 + p_rising;
      if ($isunknown(p_rising)) unknown++;
      if (ratio_rising < 23 || ratio_rising > 26) out_of_range++;
      if (ratio_falling != ratio_rising) mismatch++;

      // Second-order shaping leaves the doubly summed error under one output step.
      ratio_sum += ratio_rising;
      error_sum += longint'(ratio_rising) * MODULUS - (longint'(n_int) * MODULUS + frac);
      error_double_sum += error_sum;
      if (error_double_sum > error_double_peak) error_double_peak = error_double_sum;
      if (-error_double_sum > error_double_peak) error_double_peak = -error_double_sum;
    end
  endtask

  task automatic start_fraction(input logic [4:0] integer_part, input logic [15:0] fraction);
    @(posedge clk);
    #1;
    frac_en = 1'b0;
    n_int = integer_part;
    frac = fraction;
    @(posedge clk);
    #1;
    frac_en = 1'b1;
  endtask

  task automatic check_fraction(input logic [4:0] integer_part, input logic [15:0] fraction);
    string label;
    longint expected;

    start_fraction(integer_part, fraction);
    run_cycles(MODULUS);
    expected = longint'(integer_part) * MODULUS + fraction;
    label = $sformatf("n_int %0d frac %0d", integer_part, fraction);
    check(ratio_sum == expected,
          $sformatf("%s: sum of 16 + p over %0d cycles %0d, expected %0d",
                    label, MODULUS, ratio_sum, expected));
    check(out_of_range == 0 && unknown == 0,
          $sformatf("%s: %0d cycles outside 23 to 26, %0d unknown", label, out_of_range, unknown));
    check(mismatch == 0, $sformatf("%s: falling-edge instance differs in %0d cycles", label, mismatch));
    check(error_double_peak < MODULUS,
          $sformatf("%s: doubly summed error peaks at %0.4f steps", label,
                    real'(error_double_peak) / MODULUS));
  endtask

  task automatic check_integer(input logic [4:0] integer_part, input logic [15:0] fraction);
    int held;

    @(posedge clk);
    #1;
    frac_en = 1'b0;
    n_int = integer_part;
    frac = fraction;
    held = 0;
    @(posedge clk);
    repeat (1000) begin
      @(negedge clk);
      if (p_rising === 4'(integer_part - 5'd16)) held++;
      @(posedge clk);
      if (p_falling === 4'(integer_part - 5'd16)) held++;
    end
    check(held == 2000,
          $sformatf("integer mode n_int %0d frac %0d: p held at n_int - 16 in %0d of 2000 samples",
                    integer_part, fraction, held));
  endtask

  initial begin
    // Reset with fb stopped
    rst_n = 1'b0;
    #2;
    check(p_rising === 4'd8 && p_falling === 4'd8,
          $sformatf("reset with clock stopped, n_int 24: p %b and %b", p_rising, p_falling));
    n_int = 5'd25;
    #2;
    check(p_rising === 4'd9 && p_falling === 4'd9,
          $sformatf("reset with clock stopped, n_int 25: p %b and %b", p_rising, p_falling));
    n_int = 5'd24;
    frac = 16'd1234;
    frac_en = 1'b1;
    #2;
    clock_running = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check(p_rising === 4'd8 && p_falling === 4'd8,
          $sformatf("reset with clock running: p %b and %b", p_rising, p_falling));

    // Release and check the first cycles
    rst_n = 1'b1;
    run_cycles(200);
    check(unknown == 0 && out_of_range == 0 && mismatch == 0,
          $sformatf("first 200 cycles after reset: %0d unknown, %0d outside 23 to 26, %0d mismatched",
                    unknown, out_of_range, mismatch));

    // Fractional mode
    check_fraction(5'd24, 16'd0);
    check_fraction(5'd24, 16'd1);
    check_fraction(5'd24, 16'd1234);
    check_fraction(5'd24, 16'd32768 + 16'd1234);
    check_fraction(5'd24, 16'd65535);
    check_fraction(5'd25, 16'd0);

    // Integer mode
    check_integer(5'd24, 16'd1234);
    check_integer(5'd25, 16'd0);
    check_integer(5'd24, 16'd65535);

    // Reset in the middle of a run
    start_fraction(5'd24, 16'd32768 + 16'd1234);
    run_cycles(777);
    #2;
    rst_n = 1'b0;
    #1;
    check(p_rising === 4'd8 && p_falling === 4'd8,
          $sformatf("reset during a run: p %b and %b", p_rising, p_falling));
    @(posedge clk);
    #1;
    rst_n = 1'b1;
    run_cycles(MODULUS);
    check(ratio_sum == 24 * MODULUS + 32768 + 1234,
          $sformatf("after a reset during a run: sum of 16 + p %0d", ratio_sum));

    check(rising_off_edge == 0 && falling_off_edge == 0,
          $sformatf("p moved away from its clock edge %0d times (rising), %0d times (falling)",
                    rising_off_edge, falling_off_edge));
    check(illegal_settings == 0, $sformatf("n_int 25 with a fraction applied %0d times", illegal_settings));

    $display("mash11_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "mash11_tb failed");
    $finish;
  end

endmodule
