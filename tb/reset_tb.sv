// Reset test of hutch_ctrl: every output must be 0 or 1 from reset on, with fb running and stopped

`timescale 1ns / 1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        ref_running = 1'b0;
  logic        fb = 1'b0;
  logic        fb_running = 1'b0;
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

  hutch_ctrl dut (.*);

  always #5 if (ref_running) ref_clk = ~ref_clk;
  always #4.8 if (fb_running) fb = ~fb;

  logic [22:0] outputs;
  assign outputs = {p, band, pump_en, preset, bias_en, lock, lol, cal_fail, cfg_err, track_code, track_hold,
                    track_end};

  int unknown_outputs = 0;
  int samples = 0;
  `include "check.svh"

  // Sample every output each nanosecond and count the unknown bits
  task automatic watch(input int nanoseconds);
    repeat (nanoseconds) begin
      #1;
      samples++;
      for (int k = 0; k < $bits(outputs); k++) if ($isunknown(outputs[k])) unknown_outputs++;
    end
  endtask

  task automatic check_reset_state(input string what);
    check(p === 4'd8 && band === 4'd8 && {pump_en, preset, bias_en, lock, lol, cal_fail, cfg_err} === '0
          && track_code === 6'd32 && track_hold === 1'b1 && track_end === 1'b0,
          $sformatf({"%s: p %b band %b pump %b preset %b bias %b lock %b lol %b cal_fail %b cfg_err %b",
                     " track_code %0d track_hold %b track_end %b"},
                    what, p, band, pump_en, preset, bias_en, lock, lol, cal_fail, cfg_err, track_code, track_hold,
                    track_end));
  endtask

  initial begin
    // Power-up with both clocks stopped: rst_n is unknown until 1 ns
    #1 rst_n = 1'b0;
    watch(20);
    check_reset_state("reset, clocks stopped");

    // Out of reset with fb stopped, through the vtok time-out and a search that counts nothing
    // The track's high comparator is asserted throughout, and the failed search keeps the tracker held.
    ref_running = 1'b1;
    track_high = 1'b1;
    watch(50);
    rst_n = 1'b1;
    watch(5000);
    vtok = 1'b1;
    watch(95000);
    check(band === 4'd0 && cal_fail === 1'b1 && pump_en === 1'b1 && lock === 1'b0 && track_hold === 1'b1
          && track_code === 6'd32,
          $sformatf("fb stopped: band %0d cal_fail %b pump %b lock %b track_hold %b track_code %0d", band, cal_fail,
                    pump_en, lock, track_hold, track_code));

    // Reset again, then fb running
    rst_n = 1'b0;
    watch(20);
    check_reset_state("reset, ref running, fb stopped");
    fb_running = 1'b1;
    vtok = 1'b0;
    track_high = 1'b0;
    track_low = 1'b1;
    watch(100);
    check_reset_state("reset, both clocks running");
    rst_n = 1'b1;
    watch(5000);
    vtok = 1'b1;
    wide = 1'b1;
    watch(50000);

    // Reset with fb stopped half way through a run
    fb_running = 1'b0;
    rst_n = 1'b0;
    watch(20);
    check_reset_state("reset, fb stopped during a run");

    check(samples > 0, $sformatf("%0d samples of %0d outputs", samples, $bits(outputs)));
    $display("unknown_outputs = %0d", unknown_outputs);
    check(unknown_outputs == 0, "no unknown output after reset");

    $display("reset_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "reset_tb failed");
    $finish;
  end

endmodule
