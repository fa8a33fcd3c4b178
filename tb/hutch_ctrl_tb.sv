// Self-checking testbench for hutch_ctrl with a stepped oscillator table and an ideal divider

`timescale 1ns / 1ps

module hutch_ctrl_tb;

  logic        ref_clk = 1'b0;
  logic        fb = 1'b0;
  logic        rst_n;
  logic        wide = 1'b0;
  logic        vtok = 1'b0;
  logic        track_high = 1'b0;
  logic        track_low = 1'b0;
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
  logic [5:0]  track_code;
  logic        track_hold;
  logic        track_end;

  localparam int TRACK_CYCLES = 40;

  hutch_ctrl #(.TRACK_CYCLES(TRACK_CYCLES)) dut (.*);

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

  // Tracker hold
  // track_hold must be high exactly while the loop is not running on a passed search, and the code
  // must sit at 32 from the edge after it rises. Both are checked 1 ns after every ref edge.
  int   hold_errors = 0;
  int   held_cycles = 0;
  int   free_cycles = 0;
  logic held_before = 1'b0;

  always @(posedge ref_clk) begin
    #1;
    if (rst_n === 1'b0) begin
      if (track_hold !== 1'b1 || track_code !== 6'd32) hold_errors++;
    end else if (rst_n === 1'b1) begin
      if (track_hold !== !(pump_en && !cal_fail)) hold_errors++;
      if (held_before && (track_code !== 6'd32 || track_end !== 1'b0)) hold_errors++;
      if (track_hold) held_cycles++;
      else free_cycles++;
    end
    held_before = track_hold === 1'b1;
  end

  // The track's comparators change 3 ns after a ref edge
  task automatic drive_track(input logic high_level, input logic low_level);
    @(posedge ref_clk);
    #3;
    track_high = high_level;
    track_low  = low_level;
  endtask

  // Ref edges until the code moves, up to a limit, sampled 1 ns after each edge
  task automatic edges_to_step(input int limit, output int edges);
    logic [5:0] start;

    start = track_code;
    edges = 0;
    while (track_code === start && edges < limit) begin
      @(posedge ref_clk);
      #1;
      edges++;
    end
  endtask

  // Clean cycles until lock
  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  real        waited_us;
  int         cycles;
  int         edges;
  int         first_edges;
  int         second_edges;
  logic [5:0] first_code;
  logic [5:0] second_code;
  logic [5:0] code_before;

  initial begin
    // Target 2.45 GHz between bands 7 (+21 MHz) and 8 (-6 MHz)
    // high is asserted from reset on, and the tracker must first step TRACK_CYCLES edges after the
    // pump starts.
    track_high = 1'b1;
    fork
      begin
        @(posedge pump_en);
        #1;
        edges_to_step(3 * TRACK_CYCLES, first_edges);
        first_code = track_code;
        edges_to_step(3 * TRACK_CYCLES, second_edges);
        second_code = track_code;
      end
    join_none
    cold_start(24, 32768, 16'h0000, waited_us);
    check(pump_en && !preset && bias_en && !cal_fail && band == 8,
          $sformatf("24.5: band %0d cal_fail %b pump %b preset %b after %0.1f us", band, cal_fail, pump_en,
                    preset, waited_us));
    check(waited_us > 33.0 && waited_us < 36.5,
          $sformatf("search took %0.1f us (the 5.5 us hold, then 4 x 256 and 2 x 1024 cycles)", waited_us));
    check(dut.search.final_band == 7 && dut.search.final_error >= 8 && dut.search.final_error <= 9,
          $sformatf("search ended on band %0d, %0d off 1024 (7 and 8.8 expected), neighbour 8 kept",
                    dut.search.final_band, dut.search.final_error));
    wait_lock(1000, cycles);
    check(lock && !lol && cycles >= 256 && cycles < 262, $sformatf("lock after %0d cycles", cycles));
    check(first_code === 6'd33 && first_edges == TRACK_CYCLES && second_code === 6'd34
          && second_edges == TRACK_CYCLES,
          $sformatf("tracker released with the pump: code %0d after %0d edges, %0d after %0d more (%0d each)",
                    first_code, first_edges, second_code, second_edges, TRACK_CYCLES));

    // Tracker down
    // The switch from high to low comes one edge after a step and starts a fresh interval.
    edges_to_step(3 * TRACK_CYCLES, edges);
    code_before = track_code;
    drive_track(1'b0, 1'b1);
    edges_to_step(3 * TRACK_CYCLES, edges);
    check(track_code === code_before - 6'd1 && edges == TRACK_CYCLES + 2 && !track_hold,
          $sformatf("low: code %0d after %0d edges, expected %0d after %0d", track_code, edges,
                    code_before - 6'd1, TRACK_CYCLES + 2));
    drive_track(1'b0, 1'b0);
    code_before = track_code;
    repeat (3 * TRACK_CYCLES) @(posedge ref_clk);
    #1;
    check(track_code === code_before && code_before > 6'd32,
          $sformatf("inside the window: code held at %0d", track_code));

    // Small commit keeps the band and holds lock off
    set_ratio(24, 32768 + 655);
    repeat (4) @(posedge ref_clk);
    #1;
    check(!lock && band == 8 && pump_en, $sformatf("small commit: lock %b band %0d pump %b", lock, band, pump_en));
    wide = 1'b1;
    fork
      repeat (1500) @(posedge ref_clk);
      begin
        drive_track(1'b1, 1'b0);
        edges_to_step(3 * TRACK_CYCLES, edges);
        drive_track(1'b0, 1'b0);
      end
    join
    check(track_code === code_before + 6'd1 && edges == TRACK_CYCLES + 2 && !track_hold,
          $sformatf("small commit leaves the tracker running: code %0d after %0d edges, expected %0d after %0d",
                    track_code, edges, code_before + 6'd1, TRACK_CYCLES + 2));
    wide = 1'b0;
    wait_lock(5000, cycles);
    check(lock && !lol && band == 8 && cycles > 2048 - 1500 + 240 && cycles < 2048 - 1500 + 270,
          $sformatf("relock %0d cycles after the flags end, flags during the hold-off ignored", cycles));

    // Large commit restarts calibration, 2.47 GHz lies 1 MHz above band 7
    set_ratio(24, 45875);
    repeat (3) @(posedge ref_clk);
    check(!lock && preset && !pump_en, $sformatf("large commit: lock %b preset %b pump %b", lock, preset, pump_en));
    #1;
    check(track_hold && track_code === 6'd32,
          $sformatf("large commit: track_hold %b code %0d", track_hold, track_code));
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

    // One step down before the restart
    drive_track(1'b0, 1'b1);
    edges_to_step(3 * TRACK_CYCLES, edges);
    check(track_code === 6'd31 && edges == TRACK_CYCLES + 2 && !track_hold,
          $sformatf("low after the restarted search: code %0d after %0d edges", track_code, edges));
    drive_track(1'b0, 1'b0);

    // Restart write clears lol and finds the same band
    write(2'd3, 16'd2);
    repeat (3) @(posedge ref_clk);
    check(!lol && preset && !pump_en, $sformatf("restart write: lol %b preset %b", lol, preset));
    #1;
    check(track_hold && track_code === 6'd32,
          $sformatf("restart write: track_hold %b code %0d", track_hold, track_code));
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
    // The tracker stays held under cal_fail with high asserted.
    top_hz = 2.40e9;
    track_high = 1'b1;
    cold_start(24, 32768, 16'h0000, waited_us);
    check(band == 0 && cal_fail && pump_en, $sformatf("unreachable: band %0d cal_fail %b pump %b", band, cal_fail,
                                                     pump_en));
    wait_lock(2000, cycles);
    check(!lock, "unreachable: lock stays low");
    check(track_hold && track_code === 6'd32 && !track_end,
          $sformatf("unreachable: track_hold %b code %0d track_end %b after %0d intervals", track_hold, track_code,
                    track_end, 2000 / TRACK_CYCLES));
    track_high = 1'b0;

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

    // Override skips the search, but not the hold time
    top_hz = 2.66e9;
    cold_start(24, 32768, 16'h0015, waited_us);
    check(band == 5 && pump_en && !cal_fail && waited_us > 2.0 && waited_us < 3.0,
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
    check(track_hold && track_code === 6'd32, $sformatf("vtok time-out: track_hold %b code %0d", track_hold,
                                                         track_code));

    check(hold_errors == 0 && held_cycles > 0 && free_cycles > 0,
          $sformatf("track_hold and code against pump_en and cal_fail: %0d errors in %0d held and %0d free cycles",
                    hold_errors, held_cycles, free_cycles));

    $display("hutch_ctrl_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "hutch_ctrl_tb failed");
    $finish;
  end

endmodule
