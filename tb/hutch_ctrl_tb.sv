// Self-checking testbench for hutch_ctrl with a stepped oscillator table and an ideal divider

`timescale 1ns / 1ps

module hutch_ctrl_tb;

  logic        ref_clk = 1'b0;
  logic        fb = 1'b0;
  logic        rst_n;
  logic        wide = 1'b0;
  logic        vtok = 1'b0;
  logic        cfg_we = 1'b0;
  logic [1:0]  cfg_addr = '0;
  logic [15:0] cfg_wdata = '0;
  logic [3:0]  p;
  logic [3:0]  band;
  logic        pump_en;
  logic        preset;
  logic        bias_en;
  logic        lock;
  logic        lol;
  logic        cal_fail;
  logic        cfg_err;

  hutch_ctrl dut (.*);

  always #5 ref_clk = ~ref_clk;

  // Oscillator
  // Band b runs at top_hz minus b steps. The loop is not modelled, so vtune plays no part.
  real top_hz = 2.66e9;
  real step_hz = 27e6;
  real period_ns;

  initial begin
    #2.7;
    forever begin
      fb = 1'b1;
      #0.1;
      period_ns = (16 + p) / (top_hz - band * step_hz) * 1e9;
      #(period_ns / 2 - 0.1);
      fb = 1'b0;
      #(period_ns / 2);
    end
  end

  `include "check.svh"

  task automatic write(input logic [1:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    cfg_we = 1'b1;
    cfg_addr = address;
    cfg_wdata = data;
    @(negedge ref_clk);
    cfg_we = 1'b0;
  endtask

  task automatic set_ratio(input int integer_part, input int fraction, input logic [15:0] override_word = 0);
    write(2'd1, 16'(integer_part));
    write(2'd0, 16'(fraction));
    write(2'd2, override_word);
    write(2'd3, 16'd1);
  endtask

  // Wait until the sequencer leaves calibration, up to a limit in microseconds
  task automatic wait_calibrated(input real limit_us, output real waited_us);
    realtime begun;

    begun = $realtime;
    while (!pump_en && !cal_fail && $realtime - begun < limit_us * 1000.0) @(posedge ref_clk);
    waited_us = ($realtime - begun) / 1000.0;
  endtask

  // Cold start to a ratio, vtok rising 3 us after reset
  task automatic cold_start(input int integer_part, input int fraction, input logic [15:0] override_word,
                            output real waited_us);
    wide = 1'b0;
    vtok = 1'b0;
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
    repeat (5) @(posedge ref_clk);
    set_ratio(integer_part, fraction, override_word);
    #3000;
    vtok = 1'b1;
    wait_calibrated(60.0, waited_us);
  endtask

  // Clean cycles until lock
  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  real waited_us;
  int  cycles;

  initial begin
    // Target 2.45 GHz between bands 7 (+21 MHz) and 8 (-6 MHz)
    cold_start(24, 32768, 16'h0000, waited_us);
    check(pump_en && !preset && bias_en && !cal_fail && band == 8,
          $sformatf("24.5: band %0d cal_fail %b pump %b preset %b after %0.1f us", band, cal_fail, pump_en,
                    preset, waited_us));
    check(waited_us > 30.0 && waited_us < 33.0,
          $sformatf("search took %0.1f us (4 x 256 and 2 x 1024 cycles)", waited_us));
    check(dut.search.final_band == 7 && dut.search.final_error >= 8 && dut.search.final_error <= 9,
          $sformatf("search ended on band %0d, %0d off 1024 (7 and 8.8 expected), neighbour 8 kept",
                    dut.search.final_band, dut.search.final_error));
    wait_lock(1000, cycles);
    check(lock && !lol && cycles >= 256 && cycles < 262, $sformatf("lock after %0d cycles", cycles));

    // Small commit keeps the band and holds lock off
    set_ratio(24, 32768 + 655);
    repeat (4) @(posedge ref_clk);
    #1;
    check(!lock && band == 8 && pump_en, $sformatf("small commit: lock %b band %0d pump %b", lock, band, pump_en));
    wide = 1'b1;
    repeat (1500) @(posedge ref_clk);
    wide = 1'b0;
    wait_lock(5000, cycles);
    check(lock && !lol && band == 8 && cycles > 2048 - 1500 + 240 && cycles < 2048 - 1500 + 270,
          $sformatf("relock %0d cycles after the flags end, flags during the hold-off ignored", cycles));

    // Large commit restarts calibration, 2.47 GHz lies 1 MHz above band 7
    set_ratio(24, 45875);
    repeat (3) @(posedge ref_clk);
    check(!lock && preset && !pump_en, $sformatf("large commit: lock %b preset %b pump %b", lock, preset, pump_en));
    wait_calibrated(60.0, waited_us);
    check(band == 7 && !cal_fail && pump_en, $sformatf("24.7 after a restart: band %0d cal_fail %b", band, cal_fail));

    // A slipping loop
    wait_lock(1000, cycles);
    repeat (300) begin
      @(posedge ref_clk);
      #3 wide = ~wide;
    end
    wide = 1'b0;
    check(lol && !lock, $sformatf("flags every other cycle: lol %b lock %b", lol, lock));

    // Restart write clears lol and finds the same band
    write(2'd3, 16'd2);
    repeat (3) @(posedge ref_clk);
    check(!lol && preset && !pump_en, $sformatf("restart write: lol %b preset %b", lol, preset));
    wait_calibrated(60.0, waited_us);
    check(band == 7 && !cal_fail, $sformatf("after the restart write: band %0d", band));

    // MSB-first search ends on band 8, and its neighbour 9, 2 MHz under 2.419 GHz, is kept
    cold_start(24, 12452, 16'h0000, waited_us);
    check(band == 9 && !cal_fail && dut.search.final_band == 8,
          $sformatf("neighbour kept: band %0d (search ended on %0d) cal_fail %b", band, dut.search.final_band,
                    cal_fail));

    // Commit during the search restarts it at the new target
    wide = 1'b0;
    vtok = 1'b0;
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
    #3000;
    vtok = 1'b1;
    #10000;
    set_ratio(24, 45875);
    wait_calibrated(60.0, waited_us);
    check(band == 7 && !cal_fail && waited_us > 30.0,
          $sformatf("commit during the search: band %0d cal_fail %b, %0.1f us after it", band, cal_fail, waited_us));

    // Band edge: band 0 is 1 MHz under 2.499 GHz and must be judged on its own count
    top_hz = 2.498e9;
    cold_start(24, 64881, 16'h0000, waited_us);
    check(band == 0 && !cal_fail, $sformatf("band edge: band %0d cal_fail %b", band, cal_fail));

    // No band reaches 2.45 GHz
    top_hz = 2.40e9;
    cold_start(24, 32768, 16'h0000, waited_us);
    check(band == 0 && cal_fail && pump_en, $sformatf("unreachable: band %0d cal_fail %b pump %b", band, cal_fail,
                                                     pump_en));
    wait_lock(2000, cycles);
    check(!lock, "unreachable: lock stays low");

    // 2.5 GHz over band 0 of a slow table: 6 counts off passes, 9 and 11 fail
    top_hz = 2.4853e9;
    cold_start(25, 0, 16'h0000, waited_us);
    check(band == 0 && !cal_fail, $sformatf("6 counts off: band %0d cal_fail %b", band, cal_fail));
    top_hz = 2.478e9;
    cold_start(25, 0, 16'h0000, waited_us);
    check(band == 0 && cal_fail, $sformatf("9 counts off: band %0d cal_fail %b", band, cal_fail));
    top_hz = 2.473e9;
    cold_start(25, 0, 16'h0000, waited_us);
    check(band == 0 && cal_fail, $sformatf("11 counts off: band %0d cal_fail %b", band, cal_fail));

    // Override skips the search
    top_hz = 2.66e9;
    cold_start(24, 32768, 16'h0015, waited_us);
    check(band == 5 && pump_en && !cal_fail && waited_us < 1.0,
          $sformatf("override 5: band %0d after %0.2f us", band, waited_us));

    // Refused commit keeps the running setting
    set_ratio(25, 100, 16'h0015);
    repeat (3) @(posedge ref_clk);
    check(cfg_err && dut.n_int == 24 && dut.frac == 32768 && pump_en,
          $sformatf("refused commit: cfg_err %b, running %0d.%0d", cfg_err, dut.n_int, dut.frac));

    // Writes from the first ref edge after reset release are kept
    rst_n = 1'b0;
    #100;
    @(posedge ref_clk);
    #2 rst_n = 1'b1;
    set_ratio(25, 0);
    repeat (2) @(posedge ref_clk);
    check(dut.n_int == 25 && dut.frac == 0 && !cfg_err,
          $sformatf("commit straight after release: running %0d.%0d, cfg_err %b", dut.n_int, dut.frac, cfg_err));

    // vtok never comes
    rst_n = 1'b0;
    vtok = 1'b0;
    #100;
    rst_n = 1'b1;
    wait_calibrated(60.0, waited_us);
    check(cal_fail && !pump_en && preset && bias_en && waited_us > 41.0 && waited_us < 43.0,
          $sformatf("vtok time-out: cal_fail %b pump %b preset %b after %0.1f us", cal_fail, pump_en, preset,
                    waited_us));

    $display("hutch_ctrl_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "hutch_ctrl_tb failed");
    $finish;
  end

endmodule
