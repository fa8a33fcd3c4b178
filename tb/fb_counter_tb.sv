// Self-checking testbench for fb_counter

`timescale 1ns / 1ps

module fb_counter_tb;

  logic        ref_clk = 1'b0;
  logic        fb = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic [10:0] cycles;
  logic        busy;
  logic        done;
  logic [10:0] count;

  // The testbench drives both domain resets straight from rst_n
  fb_counter dut (
    .ref_clk, .ref_rst_n(rst_n), .fb, .fb_rst_n(rst_n),
    .start, .cycles, .busy, .done, .count
  );

  always #5 ref_clk = ~ref_clk;

  // fb with a settable period, stopped at period 0
  realtime fb_period = 10.0;

  initial begin
    #3.3;
    forever begin
      if (fb_period > 0.0) begin
        fb = 1'b1;
        #(fb_period / 2);
        fb = 1'b0;
        #(fb_period / 2);
      end else begin
        #1;
      end
    end
  end

  `include "check.svh"

  // Handshake discipline
  // The ref side must take the count at least two ref cycles after the fb side last moved it.
  realtime last_move = 0.0;
  int      unsafe_reads = 0;

  always @(dut.edges) last_move = $realtime;
  always @(posedge ref_clk) if (done && $realtime - last_move < 20.0) unsafe_reads++;

  // One measurement
  task automatic measure(input int window, output int result, output bit timed_out);
    int waited;

    @(negedge ref_clk);
    cycles = 11'(window);
    start = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
    waited = 0;
    while (!done && waited < window + 100) begin
      @(negedge ref_clk);
      waited++;
    end
    timed_out = !done;
    result = count;
  endtask

  task automatic check_count(input int window, input realtime period);
    int  result;
    bit  timed_out;
    real expected;

    fb_period = period;
    repeat (20) @(posedge ref_clk);
    measure(window, result, timed_out);
    expected = window * 10.0 / period;
    if (expected > 2047.0) expected = 2047.0;
    check(!timed_out && result >= $floor(expected) && result <= $ceil(expected),
          $sformatf("window %0d, fb period %0.3f ns: count %0d, expected %0.2f", window, period,
                    result, expected));
  endtask

  int  result;
  bit  timed_out;

  initial begin
    cycles = 11'd256;
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;

    // fb at ref, slower and faster
    check_count(256, 10.0);
    check_count(1024, 10.0);
    check_count(256, 10.0 * 24.0 / 25.0);
    check_count(256, 10.0 * 25.0 / 24.0);
    check_count(1024, 9.259);
    check_count(1024, 10.870);
    check_count(1024, 9.6);
    check_count(16, 10.0);

    // Back to back, so a stale count would show
    fb_period = 9.0;
    measure(256, result, timed_out);
    fb_period = 11.0;
    measure(256, result, timed_out);
    check(!timed_out && (result == 232 || result == 233),
          $sformatf("count taken straight after a faster fb: %0d, expected 232.7", result));

    // Saturation
    check_count(1024, 4.0);

    // Stopped fb must still finish, with a count of 0
    fb_period = 0.0;
    repeat (20) @(posedge ref_clk);
    measure(256, result, timed_out);
    check(!timed_out && result == 0, $sformatf("fb stopped: count %0d, timed out %0b", result, timed_out));
    measure(256, result, timed_out);
    check(!timed_out && result == 0,
          $sformatf("fb stopped, second window: count %0d, timed out %0b", result, timed_out));

    // Restarted fb
    check_count(256, 10.0);

    check(unsafe_reads == 0, $sformatf("count taken within 20 ns of a change %0d times", unsafe_reads));

    $display("fb_counter_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "fb_counter_tb failed");
    $finish;
  end

endmodule
