// Control logic of the PLL. The ref domain runs the start-up sequence, the band search, lock
// detection, the registers and the tracker, and the fb domain runs the MASH and the edge counter.
// Signals between the two cross only through synchronisers, and multi-bit values only under a
// handshake.

`timescale 1ns / 1ps

module hutch_ctrl #(
  parameter int BIAS_CYCLES = 200,
  parameter int VTOK_CYCLES = 16,
  parameter int VTOK_TIMEOUT = 4000,
  parameter int TRIAL_CYCLES = 256,
  parameter int FINE_CYCLES = 1024,
  parameter int BAND_SETTLE = 8,
  parameter int CAL_TOL = 7,
  parameter int LOCK_CYCLES = 256,
  parameter int LOL_WINDOW = 256,
  parameter int LOL_FLAGS = 8,
  parameter int SETTLE_CYCLES = 2048,
  parameter int RECAL_STEP = 983,
  parameter int TRACK_CYCLES = 90000,
  parameter int HOLD_CYCLES = 550
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        wide,
  input  logic        vtok,
  input  logic        track_high,
  input  logic        track_low,
  input  logic        cfg_we,
  input  logic [1:0]  cfg_addr,
  input  logic [15:0] cfg_wdata,
  output logic [3:0]  p,
  output logic [3:0]  band,
  output logic        pump_en,
  output logic        preset,
  output logic        bias_en,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic        cfg_err,
  output logic [5:0]  track_code,
  output logic        track_hold,
  output logic        track_end
);

  // Resets
  // Each domain leaves reset on its own clock, and enters it at once even with its clock stopped.
  logic ref_rst_n;
  logic fb_rst_n;

  sync2 ref_reset (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
  sync2 fb_reset (.clk(fb), .rst_n(rst_n), .d(1'b1), .q(fb_rst_n));

  // Registers
  logic [4:0]  n_int;
  logic [15:0] frac;
  logic        override_en;
  logic [3:0]  override_code;
  logic        recal;
  logic        retune;
  logic        calibrating;
  logic        search_start;

  // The registers leave reset with rst_n itself, so a write on the first ref edge after release
  // is kept. Their inputs hold still unless written, so a release close to an edge can't upset them.
  regs #(
    .RECAL_STEP(RECAL_STEP)
  ) registers (
    .clk(ref_clk), .rst_n(rst_n),
    .we(cfg_we), .addr(cfg_addr), .wdata(cfg_wdata),
    .calibrating, .cal_start(search_start),
    .n_int, .frac, .override_en, .override_code,
    .cfg_err, .recal, .retune
  );

  // Sequencer
  logic vtok_ref;
  logic search_abort;
  logic search_done;
  logic search_fail;
  logic lock_enable;
  logic lol_clear;

  sync2 vtok_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(vtok), .q(vtok_ref));

  sequencer #(
    .BIAS_CYCLES(BIAS_CYCLES), .VTOK_CYCLES(VTOK_CYCLES), .VTOK_TIMEOUT(VTOK_TIMEOUT),
    .SETTLE_CYCLES(SETTLE_CYCLES), .HOLD_CYCLES(HOLD_CYCLES)
  ) control (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .vtok(vtok_ref), .recal, .retune, .search_done, .search_fail,
    .bias_en, .preset, .pump_en, .cal_fail,
    .search_start, .search_abort, .calibrating, .lock_enable, .lol_clear, .track_hold
  );

  // Band search and fb edge counter
  logic        measure_start;
  logic [10:0] measure_cycles;
  logic        measure_busy;
  logic        measure_done;
  logic [10:0] measure_count;

  band_search #(
    .TRIAL_CYCLES(TRIAL_CYCLES), .FINE_CYCLES(FINE_CYCLES), .BAND_SETTLE(BAND_SETTLE),
    .CAL_TOL(CAL_TOL)
  ) search (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .start(search_start), .abort(search_abort), .override_en, .override_code,
    .measure_start, .measure_cycles, .measure_busy, .measure_done, .measure_count,
    .band, .done(search_done), .fail(search_fail)
  );

  fb_counter counter (
    .ref_clk, .ref_rst_n, .fb, .fb_rst_n,
    .start(measure_start), .cycles(measure_cycles),
    .busy(measure_busy), .done(measure_done), .count(measure_count)
  );

  // Lock detection
  lock_detect #(
    .LOCK_CYCLES(LOCK_CYCLES), .LOL_WINDOW(LOL_WINDOW), .LOL_FLAGS(LOL_FLAGS)
  ) lock_detector (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .wide, .enable(lock_enable), .clear(lol_clear),
    .lock, .lol
  );

  // Tracker
  tracker #(
    .TRACK_CYCLES(TRACK_CYCLES)
  ) track (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .high(track_high), .low(track_low), .hold(track_hold),
    .code(track_code), .track_end
  );

  // Ratio to the fb domain
  // The ref side copies N.F into a holding register and toggles a request, and the fb side loads
  // the holding register when it sees the toggle and echoes it back. The holding register changes
  // only once the echo is back, so the fb side never samples it while it moves.
  logic [20:0] ratio_hold;
  logic        ratio_request;
  logic        ratio_request_fb;
  logic        ratio_taken;
  logic        ratio_taken_ref;
  logic [4:0]  n_int_fb;
  logic [15:0] frac_fb;
  logic        frac_en_fb;

  sync2 request_sync (.clk(fb), .rst_n(fb_rst_n), .d(ratio_request), .q(ratio_request_fb));
  sync2 taken_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(ratio_taken), .q(ratio_taken_ref));

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ratio_hold    <= {5'd24, 16'd0};
      ratio_request <= 1'b0;
    end else if (ratio_taken_ref == ratio_request && ratio_hold != {n_int, frac}) begin
      ratio_hold    <= {n_int, frac};
      ratio_request <= ~ratio_request;
    end
  end

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      ratio_taken <= 1'b0;
      n_int_fb    <= 5'd24;
      frac_fb     <= '0;
      frac_en_fb  <= 1'b0;
    end else if (ratio_request_fb != ratio_taken) begin
      ratio_taken <= ratio_request_fb;
      n_int_fb    <= ratio_hold[20:16];
      frac_fb     <= ratio_hold[15:0];
      frac_en_fb  <= ratio_hold[15:0] != '0;
    end
  end

  // Modulator
  mash11 modulator (
    .clk(fb), .rst_n(fb_rst_n),
    .n_int(n_int_fb), .frac(frac_fb), .frac_en(frac_en_fb),
    .p
  );

endmodule
