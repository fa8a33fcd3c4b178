// hutch_ctrl closed around the real-number models, one case a run (+case=NAME, +params=FILE).
// A run ends with "RESULT <case> PASS" or "RESULT <case> FAIL <count> <reasons>".
// TRACK_CYCLES is the logic's own, which benches/logic.py reads from rtl/hutch_ctrl.sv. TRACK_SCALE
// divides it and the track filter's time constant, and the temperature cases' ramp with them; the
// hold's time constant stays real, since it races the search.

`timescale 1ns / 1fs

module logic_tb #(
  parameter int TRACK_CYCLES = 90000,
  parameter int TRACK_SCALE = 1
);

  import rnm_params::*;

  localparam real REF_PERIOD_NS = 10.0;
  localparam real REF_HZ = 1.0e9 / REF_PERIOD_NS;
  localparam real RESET_NS = 50.0;
  localparam real COLD_LIMIT_US = 50.0;
  localparam real FREQUENCY_TOLERANCE_HZ = 1.0e6;
  localparam int  MODULUS = 65536;
  localparam int  MID_CODE = 32;

  // A real ramp of the whole -40 to 125 C drift, scaled like the tracker
  localparam real RAMP_REAL_US = 20.0e3;
  localparam real RAMP_US = RAMP_REAL_US / TRACK_SCALE;

  // Chip ports
  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        cfg_we = 1'b0;
  logic [1:0]  cfg_addr = '0;
  logic [15:0] cfg_wdata = '0;
  logic        fb;
  logic        wide;
  logic        vtok;
  logic [3:0]  p;
  logic [3:0]  band;
  logic        pump_en;
  logic        preset;
  logic        bias_en;
  logic        lock;
  logic        lol;
  logic        cal_fail;
  logic        cfg_err;
  logic        track_high;
  logic        track_low;
  logic [5:0]  track_code;
  logic        track_hold;
  logic        track_end;
  real         drift_hz = 0.0;

  hutch_ctrl #(.TRACK_CYCLES(TRACK_CYCLES / TRACK_SCALE)) dut (
    .ref_clk, .rst_n, .fb, .wide, .vtok, .track_high, .track_low, .cfg_we, .cfg_addr, .cfg_wdata,
    .p, .band, .pump_en, .preset, .bias_en, .lock, .lol, .cal_fail, .cfg_err, .track_code, .track_hold, .track_end
  );

  hutch_rnm analog (
    .ref_clk, .p, .band, .pump_en, .preset, .bias_en, .track_code, .track_hold, .drift_hz, .fb, .wide, .vtok,
    .track_high, .track_low
  );

  // The set's track, its filter sped up with the tracker. This runs after hutch_rnm has taken the
  // set's settings at time 0.
  initial begin
    if (TRACK_SCALE != 1) begin
      if (!has("track.tau_s")) $fatal(1, "logic_tb: a scaled track needs the set's track.* values");
      #0 analog.track.configure(get("track.high_rise_v"), get("track.high_fall_v"), get("track.low_fall_v"),
                                get("track.low_rise_v"), get("track.lsb_v"), get("track.tau_s") / TRACK_SCALE,
                                get("track.hold_tau_s"));
    end
  end

  always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

  // Results
  string case_name;
  string reasons = "";
  int    failures = 0;

  function automatic real now_us();
    return $realtime * 1.0e-3;
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      reasons = {reasons, reasons.len() ? "; " : "", what};
      $display("CHECK FAILED %s at %.3f us", what, now_us());
    end
  endtask

  // Sequence events, for the timing of a case
  real released_us = 0.0;

  task automatic event_line(input string what);
    $display("EVENT %9.3f us %-14s band %2d vtune %.3f V code %2d vtrk %.3f V", now_us() - released_us, what, band,
             analog.vtune, track_code, analog.vtrk);
  endtask

  always @(posedge rst_n) event_line("rst_n released");
  always @(posedge bias_en) event_line("bias_en rises");
  always @(preset) if (rst_n === 1'b1) event_line(preset ? "preset rises" : "preset falls");
  always @(vtok) if (rst_n === 1'b1 && pump_en === 1'b0) event_line(vtok ? "vtok rises" : "vtok falls");
  always @(posedge ref_clk) begin
    if (dut.search_start) event_line("search starts");
    if (dut.search_abort) event_line("search aborted");
    if (dut.search_done) event_line(dut.search_fail ? "search fails" : "search done");
    if (dut.recal) event_line("commit: recal");
    if (dut.retune) event_line("commit: retune");
  end
  always @(band) if (rst_n === 1'b1 && dut.calibrating === 1'b1) event_line("band tried");
  always @(pump_en) if (rst_n === 1'b1) event_line(pump_en ? "pump_en rises" : "pump_en falls");
  always @(lock) if (rst_n === 1'b1) event_line(lock ? "lock rises" : "lock falls");
  always @(posedge lol) event_line("lol rises");
  always @(posedge cal_fail) event_line("cal_fail rises");
  always @(cfg_err) if (rst_n === 1'b1) event_line(cfg_err ? "cfg_err rises" : "cfg_err falls");
  always @(track_hold) if (rst_n === 1'b1) event_line(track_hold ? "hold rises" : "hold falls");
  always @(posedge track_end) event_line("track_end rises");

  // Sticky flags and counts since the last clear
  bit lol_seen = 1'b0;
  bit cal_fail_seen = 1'b0;
  int searches = 0;
  int recals = 0;
  int retunes = 0;

  always @(posedge lol) lol_seen = 1'b1;
  always @(posedge cal_fail) cal_fail_seen = 1'b1;
  always @(posedge ref_clk) begin
    if (dut.search_start === 1'b1) searches++;
    if (dut.recal === 1'b1) recals++;
    if (dut.retune === 1'b1) retunes++;
  end

  task automatic clear_flags();
    lol_seen = lol;
    cal_fail_seen = cal_fail;
    searches = 0;
    recals = 0;
    retunes = 0;
  endtask

  // Oscillator table of the parameter set, read as the model reads it (drift not included)
  function automatic real table_hz(input int code, input real v);
    int  points = count("oscillator.vtune_v");
    int  k = 0;
    real v0;
    real v1;
    real f0;
    real f1;
    while (k < points - 2 && v > get($sformatf("oscillator.vtune_v.%0d", k + 1))) k++;
    v0 = get($sformatf("oscillator.vtune_v.%0d", k));
    v1 = get($sformatf("oscillator.vtune_v.%0d", k + 1));
    f0 = get($sformatf("oscillator.freq_hz.%0d.%0d", code, k));
    f1 = get($sformatf("oscillator.freq_hz.%0d.%0d", code, k + 1));
    return f0 + (f1 - f0) * (v - v0) / (v1 - v0);
  endfunction

  // The band that the search should keep: the nearest at the preset vtune with the drift applied,
  // where it counts with the track at mid-code. A runner-up within two long counts of the same
  // distance is accepted too.
  task automatic expected_band(input real ratio, output int best, output int second, output bit close);
    real target = ratio * REF_HZ;
    real count_hz = ratio * REF_HZ / 1024.0;
    real best_error = 1.0e30;
    real second_error = 1.0e30;
    real error;
    best = 0;
    second = 0;
    for (int code = 0; code < 16; code++) begin
      error = $abs(table_hz(code, get("filter.preset_v")) + drift_hz - target);
      if (error < best_error) begin
        second = best;
        second_error = best_error;
        best = code;
        best_error = error;
      end else if (error < second_error) begin
        second = code;
        second_error = error;
      end
    end
    close = second_error - best_error < 2.0 * count_hz;
    $display("INFO band %0d is %.2f MHz from N.F %.5f at the preset vtune", best, best_error * 1.0e-6, ratio);
  endtask

  task automatic check_band(input real ratio, input string what);
    int  best;
    int  second;
    bit  close;
    expected_band(ratio, best, second, close);
    check(band === 4'(best) || (close && band === 4'(second)),
          $sformatf("%s: band %0d, the table gives %0d%s", what, band, best,
                    close ? $sformatf(" or %0d", second) : ""));
  endtask

  // Register writes, driven on the falling ref edge
  task automatic write(input logic [1:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    cfg_we = 1'b1;
    cfg_addr = addr;
    cfg_wdata = data;
    @(negedge ref_clk);
    cfg_we = 1'b0;
  endtask

  function automatic logic [15:0] fraction_of(real ratio);
    return 16'($rtoi((ratio - $floor(ratio)) * MODULUS + 0.5));
  endfunction

  function automatic logic [15:0] integer_of(real ratio);
    return 16'($rtoi($floor(ratio)));
  endfunction

  task automatic set_ratio(input logic [15:0] integer_word, input logic [15:0] fraction);
    write(2'd1, integer_word);
    write(2'd0, fraction);
    write(2'd3, 16'h0001);
  endtask

  task automatic set_nf(input real ratio);
    $display("INFO commit N.F %.5f at %.3f us", ratio, now_us() - released_us);
    set_ratio(integer_of(ratio), fraction_of(ratio));
  endtask

  // Measurements
  task automatic mean_frequency(input real window_us, output real hz);
    real start;
    real phase;
    start = $realtime * 1.0e-9;
    phase = analog.oscillator.phase_at(start);
    #(window_us * 1.0e3);
    hz = (analog.oscillator.phase_at($realtime * 1.0e-9) - phase) / (window_us * 1.0e-6);
  endtask

  task automatic check_frequency(input real ratio, input string what);
    real hz;
    mean_frequency(2.0, hz);
    check($abs(hz - ratio * REF_HZ) <= FREQUENCY_TOLERANCE_HZ,
          $sformatf("%s: oscillator at %.4f MHz, %.4f MHz expected", what, hz * 1.0e-6, ratio * REF_HZ * 1.0e-6));
  endtask

  task automatic check_window(input string what);
    real vtune = analog.vtune;
    check(vtune >= 0.4 && vtune <= 1.3, $sformatf("%s: vtune %.3f V outside 0.4 to 1.3 V", what, vtune));
  endtask

  // Wait for lock; waited_us is -1 when it does not come within limit_us
  task automatic wait_lock(input real limit_us, output real waited_us);
    real start = now_us();
    waited_us = -1.0;
    fork : waiting
      begin
        wait (lock === 1'b1);
        waited_us = now_us() - start;
      end
      #(limit_us * 1.0e3);
    join_any
    disable waiting;
  endtask

  // Lock held clean for hold_us
  task automatic hold_locked(input real hold_us, input string what);
    bit fell = 1'b0;
    clear_flags();
    fork : holding
      #(hold_us * 1.0e3);
      @(negedge lock) fell = 1'b1;
    join_any
    disable holding;
    check(!fell, $sformatf("%s: lock fell", what));
    check(!lol_seen && lol === 1'b0, $sformatf("%s: lol rose", what));
    check(!cal_fail_seen && cal_fail === 1'b0, $sformatf("%s: cal_fail rose", what));
  endtask

  // The logic leaves reset two ref edges after rst_n, so the first writes wait three
  task automatic start_up(input real ratio);
    #(RESET_NS);
    released_us = now_us();
    rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    set_nf(ratio);
  endtask

  // Cold start from rst_n release; lock_us is from the release, -1 without lock by limit_us
  task automatic cold_start(input real ratio, input real limit_us, output real lock_us);
    start_up(ratio);
    wait_lock(limit_us - (now_us() - released_us), lock_us);
    if (lock_us >= 0.0) lock_us = now_us() - released_us;
  endtask

  // A commit that keeps the band must drop lock at once, so relock is timed from that drop
  task automatic relock(input real limit_us, input string what, output real lock_us);
    fork : dropping
      wait (lock === 1'b0);
      repeat (16) @(posedge ref_clk);
    join_any
    disable dropping;
    check(lock === 1'b0, $sformatf("lock still high 16 cycles after %s", what));
    wait_lock(limit_us, lock_us);
    check(lock_us >= 0.0, $sformatf("no lock within %.0f us of %s", limit_us, what));
    if (lock_us >= 0.0) $display("INFO relocked %.2f us after %s, band %0d, vtune %.3f V", lock_us, what, band, analog.vtune);
  endtask

  // Oscillator phase at every ref edge from rst_n release, for benches/coldstart.py
  bit tracing = 1'b0;

  always @(posedge ref_clk)
    if (tracing) $display("PHASE %.17g %.17g", $realtime * 1.0e-9, analog.oscillator.phase_at($realtime * 1.0e-9));

  // Cases

  // Cold start: lock within the specification's 50 us, band from the table, clean lock held
  task automatic case_cold_start(input real ratio);
    real lock_us;
    cold_start(ratio, COLD_LIMIT_US, lock_us);
    check(lock_us >= 0.0, $sformatf("no lock within %.0f us of rst_n release at N.F %.5f", COLD_LIMIT_US, ratio));
    if (lock_us < 0.0) return;
    $display("INFO locked %.2f us after rst_n release, band %0d, vtune %.3f V", lock_us, band, analog.vtune);
    check_search_vtrk("cold start");
    check_band(ratio, "cold start");
    check_window("at lock");
    hold_locked(5.0, "after lock");
    check_window("5 us after lock");
    check_frequency(ratio, "in lock");
  endtask

  // Target midway between two bands at the preset vtune: either is kept, and the loop locks
  task automatic case_band_boundary(input int upper);
    real ratio;
    ratio = (table_hz(upper, get("filter.preset_v")) + table_hz(upper + 1, get("filter.preset_v"))) / 2.0 / REF_HZ;
    $display("INFO midway between bands %0d and %0d: N.F %.5f", upper, upper + 1, ratio);
    case_cold_start(ratio);
  endtask

  // A target that no band reaches: cal_fail and never lock
  task automatic case_no_band(input real ratio);
    real lock_us;
    bit  locked = 1'b0;
    fork : watching
      @(posedge lock) locked = 1'b1;
    join_none
    cold_start(ratio, 80.0, lock_us);
    disable watching;
    check(!locked && lock_us < 0.0, "lock rose for a target that no band reaches");
    check(cal_fail === 1'b1, "cal_fail low for a target that no band reaches");
    $display("INFO band %0d, cal_fail %b, pump_en %b, vtune %.3f V", band, cal_fail, pump_en, analog.vtune);
  endtask

  // Commits that keep the band: retune, no search, lock dropped and regained, lol low
  task automatic kept_commit(input real next, input logic [3:0] kept, input string what);
    real lock_us;
    clear_flags();
    set_nf(next);
    relock(45.0, what, lock_us);
    check(recals == 0 && retunes == 1 && searches == 0,
          $sformatf("%s: %0d restarts, %0d retunes, %0d searches; one retune expected", what, recals, retunes, searches));
    check(band === kept, $sformatf("%s: band moved from %0d to %0d", what, kept, band));
    check(!lol_seen && lol === 1'b0, $sformatf("%s: lol rose", what));
    check(!cal_fail_seen, $sformatf("%s: cal_fail rose", what));
    if (lock_us < 0.0) return;
    hold_locked(3.0, what);
    check_frequency(next, what);
  endtask

  // Inside the threshold: +0.01, then -0.01 of the searched N.F (0.02 from the running one)
  task automatic case_commit_inside(input real ratio);
    logic [3:0] kept;
    case_cold_start(ratio);
    if (lock !== 1'b1) return;
    kept = band;
    kept_commit(ratio + 0.01, kept, "a commit of +0.01");
    kept_commit(ratio - 0.01, kept, "a commit of -0.02 to 0.01 below the searched N.F");
  endtask

  // Commit during the search: the search starts again on the new N.F
  task automatic case_commit_search(input real ratio, input real next, input real at_us);
    real lock_us;
    start_up(ratio);
    wait (dut.calibrating === 1'b1);
    #(at_us * 1.0e3);
    clear_flags();
    check(dut.calibrating === 1'b1, "the commit did not land during the search");
    set_nf(next);
    wait_lock(COLD_LIMIT_US, lock_us);
    check(lock_us >= 0.0, $sformatf("no lock after the commit to %.5f during the search", next));
    check(recals == 1 && searches == 1, $sformatf("%0d restarts and %0d searches after the commit, one each expected",
                                                  recals, searches));
    if (lock_us < 0.0) return;
    $display("INFO locked %.2f us after the commit, band %0d, vtune %.3f V", lock_us, band, analog.vtune);
    check_band(next, "after the search");
    hold_locked(3.0, "after the search");
    check_window("after the search");
    check_frequency(next, "after the search");
  endtask

  // Band override of the searched band, then commits of +0.1 and -0.1, which keep it
  task automatic case_override_steps(input real ratio);
    real lock_us;
    logic [3:0] code;
    case_cold_start(ratio);
    if (lock !== 1'b1) return;
    code = band;
    clear_flags();
    write(2'd2, 16'h0010 | 16'(code));
    set_nf(ratio);
    relock(50.0, "the override", lock_us);
    check(recals == 1 && searches == 1, $sformatf("%0d restarts and %0d searches for a new override", recals, searches));
    check(band === code, $sformatf("band %0d under an override of %0d", band, code));
    if (lock_us < 0.0) return;
    kept_commit(ratio + 0.1, code, "a commit of +0.1 under the override");
    kept_commit(ratio, code, "a commit of -0.1 under the override");
  endtask

  // Refused commits keep the running setting and raise cfg_err
  task automatic refused(input logic [15:0] integer_word, input logic [15:0] fraction, input real ratio,
                         input logic [3:0] kept, input string what);
    logic [20:0] running;
    running = {dut.n_int, dut.frac};
    set_ratio(integer_word, fraction);
    repeat (4) @(posedge ref_clk);
    check(cfg_err === 1'b1, $sformatf("cfg_err low after %s", what));
    check({dut.n_int, dut.frac} === running, $sformatf("the running N.F moved after %s", what));
    check(lock === 1'b1 && band === kept, $sformatf("lock or band moved after %s", what));
    check(recals == 0 && retunes == 0, $sformatf("%s restarted or retuned the loop", what));
  endtask

  task automatic case_refused(input real ratio);
    real lock_us;
    logic [3:0] kept;
    case_cold_start(ratio);
    if (lock !== 1'b1) return;
    kept = band;
    clear_flags();
    refused(16'd25, 16'h1000, ratio, kept, "N.F 25 + 4096/65536");
    refused(16'd26, 16'h0000, ratio, kept, "integer 26");
    refused(16'd23, 16'h8000, ratio, kept, "integer 23");
    refused(16'h0100 | integer_of(ratio), fraction_of(ratio), ratio, kept, "an integer word with high bits set");
    check(!lol_seen && !cal_fail_seen, "lol or cal_fail rose on a refused write");
    check_frequency(ratio, "after the refused writes");

    // A legal commit clears cfg_err
    set_nf(ratio + 0.005);
    repeat (4) @(posedge ref_clk);
    check(cfg_err === 1'b0, "cfg_err still high after a legal commit");
    relock(45.0, "a legal commit", lock_us);
    check(band === kept, "band moved on the legal commit");
  endtask

  // The band can't reach its target from any vtune: the loop slips and lol must rise
  task automatic case_slip(input real ratio, input bit fb_fast);
    real miss_hz = 15.0e6;
    real rail_hz;
    string what = fb_fast ? "fast" : "slow";
    case_cold_start(ratio);
    if (lock !== 1'b1) return;
    clear_flags();
    rail_hz = fb_fast ? table_hz(band, get("filter.clamp_v")) : table_hz(band, get("vdd"));
    drift_hz = ratio * REF_HZ + (fb_fast ? miss_hz : -miss_hz) - rail_hz;
    $display("INFO drift %.2f MHz for an fb %s by %.0f MHz at the rail", drift_hz * 1.0e-6, what, miss_hz * 1.0e-6);
    fork : slipping
      wait (lol === 1'b1);
      #(40.0e3);
    join_any
    disable slipping;
    check(lol === 1'b1, $sformatf("lol low 40 us into a slip with fb %s", what));
    check(lock === 1'b0, $sformatf("lock high during a slip with fb %s", what));
    $display("INFO lol at %.2f us", now_us() - released_us);
  endtask

  // Track
  function automatic real track_get(input string key);
    if (!has({"track.", key})) $fatal(1, "logic_tb: the set has no track.%s", key);
    return get({"track.", key});
  endfunction

  // vtune inside the track's window: above low's rising edge and below high's
  task automatic check_track_window(input string what);
    real vtune = analog.vtune;
    check(vtune > track_get("low_rise_v") && vtune < track_get("high_rise_v"),
          $sformatf("%s: vtune %.3f V outside the track's window %.3f to %.3f V", what, vtune, track_get("low_rise_v"),
                    track_get("high_rise_v")));
  endtask

  // The search keeps a band by its two long counts, which start about 11 us in, after the four
  // trials. vtrk must sit at mid-code through them, within a tenth of a step.
  localparam real LONG_COUNTS_AFTER_US = 11.0;

  real search_started_us = -1.0;
  real vtrk_at_search_v = 0.0;
  real vtrk_worst_v = 0.0;

  function automatic real mid_vtrk();
    return MID_CODE * analog.track.lsb;
  endfunction

  always @(posedge ref_clk) begin
    if (dut.search_start === 1'b1) begin
      search_started_us = now_us();
      vtrk_at_search_v = analog.vtrk - mid_vtrk();
      vtrk_worst_v = 0.0;
    end else if (dut.calibrating === 1'b1 && search_started_us >= 0.0
                 && now_us() - search_started_us > LONG_COUNTS_AFTER_US
                 && $abs(analog.vtrk - mid_vtrk()) > vtrk_worst_v) begin
      vtrk_worst_v = $abs(analog.vtrk - mid_vtrk());
    end
  end

  task automatic check_search_vtrk(input string what);
    $display("INFO %s: vtrk %+.1f mV from mid-code as the search starts, %.3f mV at most in its long counts", what,
             vtrk_at_search_v * 1.0e3, vtrk_worst_v * 1.0e3);
    check(vtrk_worst_v < 0.1 * analog.track.lsb,
          $sformatf("%s: vtrk %.2f mV from mid-code in the search's long counts", what, vtrk_worst_v * 1.0e3));
  endtask

  task automatic report_track(input string what);
    $display("INFO %s: code %0d, vtrk %.4f V, track_end %b", what, track_code, analog.vtrk, track_end);
  endtask

  // vtune's extremes while a temperature case ramps and tracks, and those of the oscillator's time
  // error against an ideal clock at the target, which shows what the drift and each code step cost
  bit  measuring = 1'b0;
  real watched_hz;
  real vtune_lowest = 1.0e3;
  real vtune_highest = -1.0e3;
  real error_lowest = 1.0;
  real error_highest = -1.0;

  always @(posedge ref_clk) begin : extremes
    real error;
    if (measuring) begin
      if (analog.vtune < vtune_lowest) vtune_lowest = analog.vtune;
      if (analog.vtune > vtune_highest) vtune_highest = analog.vtune;
      error = analog.oscillator.phase_at($realtime * 1.0e-9) / watched_hz - $realtime * 1.0e-9;
      if (error < error_lowest) error_lowest = error;
      if (error > error_highest) error_highest = error;
    end
  end

  // Calibrated at one end of the drift, then ramped to the other at the scaled rate. Lock must hold
  // through the ramp and the track's steps, and vtune must come back inside the track's window.
  task automatic case_temperature(input real ratio, input bit cold_first);
    real start_hz;
    real end_hz;
    real waited_us;
    real limit_us;
    bit  fell = 1'b0;
    int  first_code;
    int  steps = 0;
    string what = cold_first ? "cold then hot" : "hot then cold";
    if (TRACK_SCALE == 1) $display("INFO the track runs at its real rate");
    start_hz = has("oscillator.drift_cold_hz") ? get("oscillator.drift_cold_hz") : 0.0;
    end_hz = has("oscillator.drift_hot_hz") ? get("oscillator.drift_hot_hz") : get("oscillator.drift_hz");
    if (!cold_first) begin
      real swap = start_hz;
      start_hz = end_hz;
      end_hz = swap;
    end
    drift_hz = start_hz;
    $display("INFO %s: drift %.2f to %.2f MHz over %.1f us, TRACK_CYCLES %0d", what, start_hz * 1.0e-6,
             end_hz * 1.0e-6, RAMP_US, TRACK_CYCLES / TRACK_SCALE);
    case_cold_start(ratio);
    if (lock !== 1'b1) return;
    first_code = track_code;
    clear_flags();
    watched_hz = ratio * REF_HZ;
    measuring = 1'b1;
    fork : ramping
      begin
        for (int k = 1; k <= 1000; k++) begin
          #(RAMP_US * 1.0e3 / 1000.0);
          drift_hz = start_hz + (end_hz - start_hz) * k / 1000.0;
        end
        // The track then steps until vtune is back inside its window, and one interval more
        limit_us = 40.0 * (TRACK_CYCLES / TRACK_SCALE) * REF_PERIOD_NS * 1.0e-3;
        waited_us = 0.0;
        while (waited_us < limit_us && (track_high !== 1'b0 || track_low !== 1'b0)) begin
          #(1.0e3);
          waited_us += 1.0;
        end
        #((TRACK_CYCLES / TRACK_SCALE + 10) * REF_PERIOD_NS);
      end
      @(negedge lock) fell = 1'b1;
      forever @(track_code) steps++;
    join_any
    disable ramping;
    measuring = 1'b0;
    $display("INFO %s: vtune %.3f to %.3f V and the oscillator's time error over %.1f ps through the ramp and the track",
             what, vtune_lowest, vtune_highest, (error_highest - error_lowest) * 1.0e12);
    check(!fell, $sformatf("%s: lock fell at %.2f us with the drift at %.2f MHz, vtune %.3f V, code %0d", what,
                           now_us() - released_us, drift_hz * 1.0e-6, analog.vtune, track_code));
    if (fell) return;
    drift_hz = end_hz;
    $display("INFO %s: %0d code steps from %0d to %0d, vtune %.3f V, high %b low %b at %.2f us", what, steps,
             first_code, track_code, analog.vtune, track_high, track_low, now_us() - released_us);
    hold_locked(5.0, what);
    check_track_window(what);
    check(track_end === 1'b0, $sformatf("%s: track_end high at code %0d", what, track_code));
    check_frequency(ratio, what);
    report_track(what);
  endtask

  // A restart of calibration with the code placed at one end and vtrk settled there, the drift set
  // so that the loop held its frequency (what track_end asks a user to do). The restart comes by
  // the register's bit, or by a commit beyond the threshold when step is not 0. The hold must take
  // vtrk back to mid-code before the search's long counts, so that the band kept is the drift's.
  logic [5:0] placed_code;

  task automatic restart_from(input real ratio, input logic [5:0] end_code, input real step);
    real lock_us;
    real move;
    string what;
    if (step == 0.0) what = $sformatf("a restart from code %0d", end_code);
    else what = $sformatf("a commit of %+.3f from code %0d", step, end_code);
    placed_code = end_code;
    force dut.track.code = placed_code;
    @(posedge ref_clk);
    release dut.track.code;
    analog.track.settle_at(end_code);
    #1;
    move = analog.oscillator.track_move(analog.vtrk);
    drift_hz = drift_hz - move;
    $display("INFO code %0d placed: vtrk %.4f V, the section %+.2f MHz from mid-code, drift %.2f MHz", end_code,
             analog.vtrk, move * 1.0e-6, drift_hz * 1.0e-6);
    repeat (200) @(posedge ref_clk);
    check(lock === 1'b1 && track_end === 1'b1,
          $sformatf("lock %b, track_end %b with code %0d placed", lock, track_end, end_code));
    clear_flags();
    if (step == 0.0) write(2'd3, 16'h0002);
    else set_nf(ratio + step);
    relock(50.0, what, lock_us);
    check(searches == 1 && recals == 1, $sformatf("%0d restarts and %0d searches after %s", recals, searches, what));
    check_search_vtrk(what);
    check(!lol_seen && !cal_fail_seen, $sformatf("lol or cal_fail rose on %s", what));
    report_track(what);
    if (lock_us < 0.0) return;
    check_band(ratio + step, $sformatf("after %s", what));
    check(track_code === 6'(MID_CODE) && track_end === 1'b0,
          $sformatf("code %0d, track_end %b after %s", track_code, track_end, what));
    check_track_window($sformatf("after %s", what));
    check_frequency(ratio + step, $sformatf("after %s", what));
  endtask

  task automatic case_restart_ends(input real ratio);
    case_cold_start(ratio);
    if (lock !== 1'b1) return;
    restart_from(ratio, 6'd63, 0.0);
    if (lock !== 1'b1) return;
    restart_from(ratio, 6'd0, 0.02);
  endtask

  // Cold start traced for run_us from the release. Nothing is checked here beyond the models'
  // assertions, because benches/coldstart.py judges the phase.
  task automatic case_cold_trace(input real ratio, input real run_us);
    tracing = 1'b1;
    start_up(ratio);
    $display("RELEASE %.17g", released_us * 1.0e-6);
    $display("RATIO %0d %0d", integer_of(ratio), fraction_of(ratio));
    #(run_us * 1.0e3 - (now_us() - released_us) * 1.0e3);
    tracing = 1'b0;
    $display("FINAL band %0d cal_fail %b lock %b lol %b", band, cal_fail, lock, lol);
  endtask

  // Case dispatch
  initial begin : run
    real ratio;
    real run_us;
    int  upper;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: no +case=NAME");
    if (!$value$plusargs("nf=%g", ratio)) ratio = 0.0;
    if (!$value$plusargs("upper=%d", upper)) upper = -1;
    if (!$value$plusargs("run_us=%g", run_us)) run_us = 0.0;
    if (case_name == "band_boundary" ? upper < 0 || upper > 14 : ratio < 24.0 || ratio > 25.0)
      $fatal(1, "logic_tb: case %s needs +nf=RATIO (24 to 25) or +upper=BAND (0 to 14)", case_name);
    if (case_name == "cold_trace" && (run_us < 1.0 || run_us > 1000.0))
      $fatal(1, "logic_tb: case cold_trace needs +run_us=TIME (1 to 1000)");

    // Reset from time 0, as at power-up; a declaration's initial value would give no edge
    rst_n = 1'b0;

    // Icarus mis-compares strings in a case statement, so the dispatch is an if chain
    if (case_name == "cold_start") case_cold_start(ratio);
    else if (case_name == "band_boundary") case_band_boundary(upper);
    else if (case_name == "no_band") case_no_band(ratio);
    else if (case_name == "commit_inside") case_commit_inside(ratio);
    else if (case_name == "commit_search") case_commit_search(ratio, 24.75, 6.0);
    else if (case_name == "override_steps") case_override_steps(ratio);
    else if (case_name == "refused") case_refused(ratio);
    else if (case_name == "slip_fast") case_slip(ratio, 1'b1);
    else if (case_name == "slip_slow") case_slip(ratio, 1'b0);
    else if (case_name == "cold_hot") case_temperature(ratio, 1'b1);
    else if (case_name == "hot_cold") case_temperature(ratio, 1'b0);
    else if (case_name == "restart_ends") case_restart_ends(ratio);
    else if (case_name == "cold_trace") case_cold_trace(ratio, run_us);
    else $fatal(1, "logic_tb: unknown case %s", case_name);

    check(violations == 0, $sformatf("%0d model assertions", violations));
    $display("INFO simulated %.2f us", now_us());
    if (failures == 0) $display("RESULT %s PASS", case_name);
    else $display("RESULT %s FAIL %0d %s", case_name, failures, reasons);
    $finish;
  end

endmodule
