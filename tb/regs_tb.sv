// Self-checking testbench for regs

`timescale 1ns / 1ps

module regs_tb;

  localparam int STEP = 983;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        we = 1'b0;
  logic [1:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        calibrating = 1'b0;
  logic        cal_start = 1'b0;
  logic [4:0]  n_int;
  logic [15:0] frac;
  logic        override_en;
  logic [3:0]  override_code;
  logic        cfg_err;
  logic        recal;
  logic        retune;

  regs #(.RECAL_STEP(STEP)) dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  // Pulses seen since the last clear
  int recals = 0;
  int retunes = 0;

  always @(posedge clk) begin
    if (recal) recals++;
    if (retune) retunes++;
  end

  task automatic write(input logic [1:0] address, input logic [15:0] data);
    @(negedge clk);
    we = 1'b1;
    addr = address;
    wdata = data;
    @(negedge clk);
    we = 1'b0;
  endtask

  task automatic commit(input logic [1:0] control = 2'b01);
    recals = 0;
    retunes = 0;
    write(2'd3, {14'd0, control});
    repeat (2) @(negedge clk);
  endtask

  // Latch the running N.F as the last band search's
  task automatic search_here();
    @(negedge clk);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
  endtask

  // Commit fraction F at integer 24 and check which request follows
  task automatic check_step(input int fraction, input bit expect_recal, input string what);
    write(2'd0, 16'(fraction));
    commit();
    check(frac == 16'(fraction) && recals == int'(expect_recal) && retunes == int'(!expect_recal),
          $sformatf("%s: frac %0d, %0d restarts, %0d retunes", what, frac, recals, retunes));
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    @(negedge clk);
    check(n_int == 24 && frac == 0 && !override_en && !cfg_err && !recal && !retune,
          $sformatf("reset: %0d.%0d override %b error %b", n_int, frac, override_en, cfg_err));

    // Staged until the commit
    write(2'd0, 16'd900);
    write(2'd2, 16'h0015);
    repeat (3) @(negedge clk);
    check(frac == 0 && !override_en, "fraction and override held until commit");
    write(2'd2, 16'h0000);
    commit();
    check(frac == 900 && n_int == 24 && retunes == 1 && recals == 0 && !cfg_err,
          $sformatf("small commit: frac %0d, %0d retunes, %0d restarts", frac, retunes, recals));

    // Refused commits keep the running setting
    write(2'd1, 16'd25);
    commit();
    check(cfg_err && n_int == 24 && frac == 900 && recals == 0 && retunes == 0,
          $sformatf("25 with a fraction refused: error %b, running %0d.%0d", cfg_err, n_int, frac));
    write(2'd0, 16'd0);
    check(cfg_err, "error held across a plain write");
    write(2'd1, 16'd26);
    commit();
    check(cfg_err && n_int == 24 && frac == 900, $sformatf("integer 26 refused: running %0d.%0d", n_int, frac));
    write(2'd1, 16'd23);
    commit();
    check(cfg_err && n_int == 24, "integer 23 refused");
    write(2'd1, 16'd56);
    commit();
    check(cfg_err && n_int == 24, "integer 56 refused (24 in its low bits)");

    // Integer 25.0 is legal and far from 24.0
    write(2'd1, 16'd25);
    commit();
    check(!cfg_err && n_int == 25 && frac == 0 && recals == 1 && retunes == 0,
          $sformatf("25.0 accepted with a restart: error %b, %0d.%0d, %0d restarts", cfg_err, n_int, frac, recals));

    // Thresholds about the N.F of the last search
    write(2'd1, 16'd24);
    write(2'd0, 16'd32768);
    commit();
    search_here();
    check_step(32768 + STEP, 1'b0, "up by exactly the threshold");
    check_step(32768 + STEP + 1, 1'b1, "up by the threshold and one step");
    check_step(32768 - STEP, 1'b0, "down by exactly the threshold");
    check_step(32768 - STEP - 1, 1'b1, "down by the threshold and one step");

    // Two small commits that add up to a large one
    check_step(32768 + 600, 1'b0, "first of two steps");
    check_step(32768 + 1200, 1'b1, "second step, far from the search though near the running value");
    search_here();
    check_step(32768 + 1200 - 600, 1'b0, "small step from the new search");

    // During a search every commit restarts
    calibrating = 1'b1;
    check_step(32768 + 1200 - 599, 1'b1, "small commit during the search");
    calibrating = 1'b0;

    // Restart by itself, and with a refused commit
    commit(2'b10);
    check(recals == 1 && retunes == 0 && frac == 32768 + 1200 - 599, "restart write alone");
    write(2'd1, 16'd25);
    write(2'd0, 16'd7);
    commit(2'b11);
    check(recals == 1 && retunes == 0 && cfg_err && n_int == 24,
          $sformatf("restart with a refused commit: %0d restarts, error %b", recals, cfg_err));

    // Override changes restart
    write(2'd1, 16'd24);
    write(2'd0, 16'd32768);
    write(2'd2, 16'h0017);
    commit();
    check(override_en && override_code == 7 && recals == 1 && !cfg_err,
          $sformatf("override enabled: code %0d, %0d restarts", override_code, recals));
    search_here();
    commit();
    check(recals == 0 && retunes == 1, "same override again: kept-band retune");
    check_step(32768 + 6554, 1'b0, "up by 0.1 under the override");
    check_step(32768 - 6554, 1'b0, "down by 0.1 under the override");
    check(frac == 32768 - 6554, "fraction of the last commit under the override");
    write(2'd2, 16'h0016);
    commit();
    check(override_code == 6 && recals == 1, "new override code restarts");
    write(2'd2, 16'h0006);
    commit();
    check(!override_en && recals == 1, "override disabled restarts");

    $display("regs_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "regs_tb failed");
    $finish;
  end

endmodule
