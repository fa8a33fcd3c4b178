// Lock and loss-of-lock from the detector's wide-pulse flag, sampled on ref. Lock rises after a run
// of clean cycles. While locked, the ages of the last few flags are kept, so a flag that completes
// enough flags within one window of any alignment sets the sticky lol and drops lock. Nothing is
// counted while enable is low.

`timescale 1ns / 1ps

module lock_detect #(
  parameter int LOCK_CYCLES = 256,
  parameter int LOL_WINDOW = 256,
  parameter int LOL_FLAGS = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic wide,
  input  logic enable,
  input  logic clear,
  output logic lock,
  output logic lol
);

  localparam int AGE_WIDTH = $clog2(LOL_WINDOW + 1);
  localparam logic [AGE_WIDTH-1:0] AGE_NONE = AGE_WIDTH'(LOL_WINDOW);
  localparam logic [AGE_WIDTH-1:0] AGE_LAST = AGE_WIDTH'(LOL_WINDOW - 1);

  logic                               flag;
  logic [$clog2(LOCK_CYCLES + 1)-1:0] clean;
  logic [AGE_WIDTH-1:0]               age [LOL_FLAGS - 1];

  sync2 wide_sync (.clk(clk), .rst_n(rst_n), .d(wide), .q(flag));

  // Ages of the last flags, newest first, saturating at LOL_WINDOW for none
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < LOL_FLAGS - 1; k++) age[k] <= AGE_NONE;
    end else if (!enable || !lock) begin
      for (int k = 0; k < LOL_FLAGS - 1; k++) age[k] <= AGE_NONE;
    end else begin
      for (int k = 0; k < LOL_FLAGS - 1; k++) begin
        if (flag) begin
          if (k == 0) age[k] <= AGE_WIDTH'(1);
          else age[k] <= age[k - 1] == AGE_NONE ? AGE_NONE : age[k - 1] + 1'b1;
        end else if (age[k] != AGE_NONE) begin
          age[k] <= age[k] + 1'b1;
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean <= '0;
      lock  <= 1'b0;
      lol   <= 1'b0;
    end else begin
      if (clear) lol <= 1'b0;

      if (!enable) begin
        clean <= '0;
        lock  <= 1'b0;
      end else begin
        if (flag) clean <= '0;
        else if (clean != LOCK_CYCLES) clean <= clean + 1'b1;

        // Lock waits for clean cycles, and only a lock can be lost, so the flags of each
        // acquisition never set lol.
        if (!lock) begin
          if (!flag && clean == LOCK_CYCLES - 1) lock <= 1'b1;
        end else if (flag && age[LOL_FLAGS - 2] <= AGE_LAST) begin
          lol  <= 1'b1;
          lock <= 1'b0;
        end
      end
    end
  end

endmodule
