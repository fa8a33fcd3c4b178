// Self-checking testbench for lock_detect

`timescale 1ns / 1ps

module lock_detect_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic wide = 1'b0;
  logic enable = 1'b0;
  logic clear = 1'b0;
  logic lock;
  logic lol;

  lock_detect dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  // The flag changes 3 ns after ref, like the detector's sampled flag
  int clean_run = 0;

  task automatic cycles(input int count, input logic flag);
    repeat (count) begin
      @(posedge clk);
      #3 wide = flag;
      clean_run = flag ? 0 : clean_run + 1;
    end
  endtask

  // Clean cycles until lock rises, counted from the caller's last flagged cycle
  // A flagged cycle reaches the counter 3 edges after it is driven, so lock shows 259 cycles later.
  task automatic clean_until_lock(output int count);
    int limit;

    limit = 0;
    while (!lock && limit < 1000) begin
      cycles(1, 1'b0);
      limit++;
    end
    count = clean_run;
  endtask

  // Single flagged cycles at a fixed spacing, and one more after a last spacing if it is given
  task automatic spaced(input int flags, input int spacing, input int last = 0);
    for (int k = 0; k < flags; k++) begin
      cycles(1, 1'b1);
      if (k < flags - 1) cycles(spacing - 1, 1'b0);
    end
    if (last > 0) begin
      cycles(last - 1, 1'b0);
      cycles(1, 1'b1);
    end
    cycles(4, 1'b0);
  endtask

  int count;

  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;

    // Nothing counts while disabled
    cycles(400, 1'b0);
    check(!lock && !lol, "disabled: no lock");
    cycles(100, 1'b1);
    check(!lol, "disabled: flags ignored");

    // 256 clean cycles from enable
    cycles(1, 1'b0);
    enable = 1'b1;
    clean_until_lock(count);
    check(lock && count == 259,
          $sformatf("lock %0d cycles after the last flag, expected 259", count));

    // One flag restarts the run before lock
    enable = 1'b0;
    cycles(2, 1'b0);
    enable = 1'b1;
    cycles(200, 1'b0);
    cycles(1, 1'b1);
    clean_until_lock(count);
    check(lock && count == 259,
          $sformatf("lock %0d cycles after a flag at cycle 200, expected 259", count));

    // Flags during acquisition never set lol
    enable = 1'b0;
    cycles(2, 1'b0);
    enable = 1'b1;
    cycles(300, 1'b1);
    check(!lock && !lol, "300 flagged cycles before lock: no lol");
    clean_until_lock(count);
    check(lock, "locked again");

    // Eight flags 37 cycles apart span 260 cycles, 36 apart span 253
    cycles(2, 1'b0);
    spaced(8, 37);
    cycles(300, 1'b0);
    check(lock && !lol, "8 flags 37 cycles apart: lock held, no lol");
    spaced(7, 30);
    cycles(300, 1'b0);
    check(lock && !lol, "7 flags 30 cycles apart: no lol");
    spaced(7, 36, 40);
    cycles(300, 1'b0);
    check(lock && !lol, "8 flags over 257 cycles: no lol");
    spaced(7, 36, 39);
    check(!lock && lol, $sformatf("8 flags over exactly 256 cycles: lock %b lol %b", lock, lol));

    // lol is sticky and lock can come back
    clean_until_lock(count);
    check(lock && lol && count == 259, $sformatf("lock back %0d cycles after the last flag, lol held", count));

    // Disable drops lock, clear drops lol
    cycles(10, 1'b0);
    enable = 1'b0;
    cycles(1, 1'b0);
    check(!lock && lol, "disable drops lock and keeps lol");
    clear = 1'b1;
    cycles(1, 1'b0);
    clear = 1'b0;
    cycles(1, 1'b0);
    check(!lol, "clear drops lol");

    $display("lock_detect_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lock_detect_tb failed");
    $finish;
  end

endmodule
