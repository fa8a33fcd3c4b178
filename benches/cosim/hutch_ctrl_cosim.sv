// hutch_ctrl for ngspice's d_cosim, started in the running state, with a loop deck's register writes

`timescale 1ps / 1ps

// d_cosim connects each vector's nodes most significant bit first:
//   in  = {ref, rst_n, fb, wide, vtok, track_high, track_low}
//   out = {p[3:0], band[3:0], pump_en, preset, bias_en, lock, lol, cal_fail, cfg_err, track_code[5:0],
//          track_hold}
// track_end is left out, as no deck reads it.
// Plusargs:
//   +start_band=B +n_int=N +frac=F +pump_en=E   running at band B under the override, ratio N.F
//   +step_ns=T +step_frac=F2                    write fraction F2 and commit it after T ns
module hutch_ctrl_cosim #(
  parameter int TRACK_CYCLES = 90000
) (
  input  logic [6:0]  in,
  output logic [21:0] out
);

  logic        ref_clk;
  logic        rst_n;
  logic        fb;
  logic        wide;
  logic        vtok;
  logic        track_high;
  logic        track_low;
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

  // The outputs stay low until the running state is in. Otherwise the reset state of 1 to 3 ps
  // reaches the IP after the output delay, as a 2 ps pulse on b3 (band 8 out of reset).
  logic running = 1'b0;

  assign {ref_clk, rst_n, fb, wide, vtok, track_high, track_low} = in;
  assign out = running ? {p, band, pump_en, preset, bias_en, lock, lol, cal_fail, cfg_err, track_code, track_hold}
                       : '0;

  // Power-on reset
  // The inputs start at 0 without an edge, so the core's reset is pulsed once at 1 ps. Without it a
  // domain whose clock is stopped would stay unknown.
  logic power_on = 1'b0;
  logic core_rst_n;

  assign core_rst_n = rst_n !== 1'b0 && !power_on;

  hutch_ctrl #(
    .TRACK_CYCLES(TRACK_CYCLES)
  ) core (
    .ref_clk, .rst_n(core_rst_n), .fb, .wide, .vtok, .track_high, .track_low,
    .cfg_we, .cfg_addr, .cfg_wdata,
    .p, .band, .pump_en, .preset, .bias_en, .lock, .lol, .cal_fail, .cfg_err,
    .track_code, .track_hold, .track_end
  );

  // Failures
  // A line with this prefix stops the ngspice run (benches/common.py).
  task automatic fail(input string text);
    $display("hutch_ctrl_cosim error: %s at %0d ps", text, $time);
    $fflush();
  endtask

  // Running state
  // The state is deposited into the registers between clock edges and holds until their own logic
  // next writes them. The override is set in both the staged and the running copies, so a later
  // commit keeps the band. The tracker starts released at mid-code with a cleared interval, so its
  // first step could come no sooner than TRACK_CYCLES after the start.
  int start_band = -1;
  int n_int = 24;
  int frac = 0;
  int pump = 1;

  task automatic start_running();
    core.ref_reset.meta = 1'b1;
    core.ref_reset.q = 1'b1;
    core.fb_reset.meta = 1'b1;
    core.fb_reset.q = 1'b1;
    core.registers.n_int = 5'(n_int);
    core.registers.frac = 16'(frac);
    core.registers.int_staged = 5'(n_int);
    core.registers.frac_staged = 16'(frac);
    core.registers.override_en_staged = 1'b1;
    core.registers.override_code_staged = 4'(start_band);
    core.registers.override_en = 1'b1;
    core.registers.override_code = 4'(start_band);
    core.registers.cal_ratio = {5'(n_int), 16'(frac)};
    core.control.state = core.control.RUN;
    core.control.bias_en = 1'b1;
    core.control.preset = 1'b0;
    core.control.pump_en = pump != 0;
    core.control.track_hold = 1'b0;
    core.track.code = 6'd32;
    core.track.track_end = 1'b0;
    core.track.count = '0;
    core.track.rising = 1'b0;
    core.search.band = 4'(start_band);
    core.ratio_hold = {5'(n_int), 16'(frac)};
    core.n_int_fb = 5'(n_int);
    core.frac_fb = 16'(frac);
    core.frac_en_fb = frac != 0;
  endtask

  // Register write, set up on a falling edge of ref and taken on the rising edge after it
  task automatic write(input logic [1:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    cfg_we = 1'b1;
    cfg_addr = address;
    cfg_wdata = data;
    @(negedge ref_clk);
    cfg_we = 1'b0;
  endtask

  int step_ns = -1;
  int step_frac;

  initial begin
    #1 power_on = 1'b1;
    #1 power_on = 1'b0;
    #1;

    if (!$value$plusargs("start_band=%d", start_band)) fail("no +start_band");
    void'($value$plusargs("n_int=%d", n_int));
    void'($value$plusargs("frac=%d", frac));
    void'($value$plusargs("pump_en=%d", pump));
    if (start_band < 0 || start_band > 15 || frac < 0 || frac > 65535
        || !(n_int == 24 || (n_int == 25 && frac == 0)))
      fail($sformatf("band %0d and ratio %0d + %0d / 65536 are no legal start", start_band, n_int, frac));
    if (rst_n !== 1'b1) fail("rst_n is not high");
    start_running();
    running = 1'b1;
    $display("hutch_ctrl_cosim: running at band %0d, ratio %0d + %0d / 65536, pump_en %0d", start_band, n_int,
             frac, pump != 0);

    if ($value$plusargs("step_ns=%d", step_ns)) begin
      if (!$value$plusargs("step_frac=%d", step_frac) || step_frac < 0 || step_frac > 65535)
        fail("+step_ns without a legal +step_frac");
      if (64'(step_ns) * 1000 <= $time) fail("+step_ns is not after the start");
      #(64'(step_ns) * 1000 - $time);
      write(2'd0, 16'(step_frac));
      write(2'd3, 16'd1);
      $display("hutch_ctrl_cosim: fraction %0d written and committed by %0d ps", step_frac, $time);

      // The fb domain loads the new fraction on one fb edge, and the modulator first counts with it
      // on the next. That second edge is the one printed, as the fraction step of the models'
      // stimulus falls just before it.
      wait (core.frac_fb == 16'(step_frac));
      @(posedge fb);
      $display("hutch_ctrl_cosim: modulator took fraction %0d on the fb edge at %0d ps", core.frac_fb, $time);
      $fflush();
    end
  end

  // The running state must hold, apart from the retune that a commit asks for. The tracker may step
  // in a long run, so only its hold is checked.
  always @(posedge ref_clk) begin
    if ($time > 10 && core_rst_n) begin
      if (core.control.state != core.control.RUN) fail("the sequencer left its running state");
      if (track_hold) fail("the tracker is held");
      if (cfg_err) fail("a commit was refused");
      if (!rst_n) fail("rst_n fell");
    end
  end

endmodule
