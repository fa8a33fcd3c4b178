// hutch_ctrl closed around the real-number models, one case a run (+case=NAME, +params=FILE).
// A run ends with "RESULT <case> PASS" or "RESULT <case> FAIL <count> <reasons>".

`timescale 1ns / 1fs

module logic_tb;

  import rnm_params::*;

  localparam real REF_PERIOD_NS = 10.0;
  localparam real REF_HZ = 1.0e9 / REF_PERIOD_NS;
  localparam real RESET_NS = 50.0;
  localparam real COLD_LIMIT_US = 50.0;
  localparam real FREQUENCY_TOLERANCE_HZ = 1.0e6;
  localparam int  MODULUS = 65536;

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
  real         drift_hz = 0.0;

  hutch_ctrl dut (
    .ref_clk, .rst_n, .fb, .wide, .vtok, .cfg_we, .cfg_addr, .cfg_wdata,
    .p, .band, .pump_en, .preset, .bias_en, .lock, .lol, .cal_fail, .cfg_err
  );

  hutch_rnm analog (
    .ref_clk, .p, .band, .pump_en, .preset, .bias_en, .drift_hz, .fb, .wide, .vtok
  );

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
    $display("EVENT %9.3f us %-14s band %2d vtune %.3f V", now_us() - released_us, what, band, analog.vtune);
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

  // The band that the search should keep: the nearest at the preset vtune, where it counts. A
  // runner-up within two long counts of the same distance is accepted too.
  task automatic expected_band(input real ratio, output int best, output int second, output bit close);
    real target = ratio * REF_HZ;
    real count_hz = ratio * REF_HZ / 1024.0;
    real best_error = 1.0e30;
    real second_error = 1.0e30;
    real error;
    best = 0;
    second = 0;
    for (int code = 0; code < 16; code++) begin
      error = $abs(table_hz(code, get("filter.preset_v")) - target);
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

  // Beyond the threshold: calibration restarts and the loop relocks in the table's band
  task automatic case_commit_beyond(input real ratio, input real step);
    real lock_us;
    case_cold_start(ratio);
    if (lock !== 1'b1) return;
    clear_flags();
    set_nf(ratio + step);
    relock(50.0, $sformatf("a commit of %+.3f", step), lock_us);
    check(recals == 1 && searches == 1, $sformatf("%0d restarts and %0d searches after a commit of %+.3f, one each expected",
                                                  recals, searches, step));
    check(!lol_seen && !cal_fail_seen, "lol or cal_fail rose on a restart");
    if (lock_us < 0.0) return;
    check_band(ratio + step, "after the restart");
    check_window("after the restart");
    check_frequency(ratio + step, "after the restart");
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

  // Restart by the control register: a new search, lock in the same band
  task automatic case_restart(input real ratio);
    real lock_us;
    logic [3:0] kept;
    case_cold_start(ratio);
    if (lock !== 1'b1) return;
    kept = band;
    clear_flags();
    write(2'd3, 16'h0002);
    relock(50.0, "a restart", lock_us);
    check(searches == 1, $sformatf("%0d searches after a restart", searches));
    check(band === kept, $sformatf("band %0d after a restart, %0d before", band, kept));
    check(!lol_seen && !cal_fail_seen, "lol or cal_fail rose on a restart");
    if (lock_us < 0.0) return;
    check_frequency(ratio, "after a restart");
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

  // Calibrated cold, then the band drifts by the set's figure as the die heats
  task automatic case_cold_hot(input real ratio, input real ramp_us);
    real drift;
    bit  fell = 1'b0;
    case_cold_start(ratio);
    if (lock !== 1'b1) return;
    drift = get("oscillator.drift_hz");
    clear_flags();
    fork : ramping
      for (int k = 1; k <= 200; k++) begin
        #(ramp_us * 1.0e3 / 200.0);
        drift_hz = drift * k / 200.0;
      end
      @(negedge lock) fell = 1'b1;
    join_any
    disable ramping;
    check(!fell, $sformatf("lock fell at %.2f us with the drift at %.2f MHz", now_us() - released_us, drift_hz * 1.0e-6));
    drift_hz = drift;
    hold_locked(10.0, "hot");
    check_window("hot");
    check_frequency(ratio, "hot");
    $display("INFO hot: drift %.2f MHz, vtune %.3f V", drift_hz * 1.0e-6, analog.vtune);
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
    else if (case_name == "commit_beyond") case_commit_beyond(ratio, 0.02);
    else if (case_name == "commit_search") case_commit_search(ratio, 24.75, 6.0);
    else if (case_name == "override_steps") case_override_steps(ratio);
    else if (case_name == "refused") case_refused(ratio);
    else if (case_name == "restart") case_restart(ratio);
    else if (case_name == "slip_fast") case_slip(ratio, 1'b1);
    else if (case_name == "slip_slow") case_slip(ratio, 1'b0);
    else if (case_name == "cold_hot") case_cold_hot(ratio, 20.0);
    else if (case_name == "cold_trace") case_cold_trace(ratio, run_us);
    else $fatal(1, "logic_tb: unknown case %s", case_name);

    check(violations == 0, $sformatf("%0d model assertions", violations));
    $display("INFO simulated %.2f us", now_us());
    if (failures == 0) $display("RESULT %s PASS", case_name);
    else $display("RESULT %s FAIL %0d %s", case_name, failures, reasons);
    $finish;
  end

endmodule
