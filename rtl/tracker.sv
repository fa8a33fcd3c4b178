// Temperature tracking. The track's two comparators on C1's node are synchronised to ref, and while
// exactly one of them is asserted the code takes one step every TRACK_CYCLES cycles, up while vtune
// is above the window and down while it is below, stopping at 0 and 63. Any cycle with vtune inside
// the window restarts the interval, and hold forces mid-code and clears it.

`timescale 1ns / 1ps

module tracker #(
  parameter int TRACK_CYCLES = 90000
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       high,
  input  logic       low,
  input  logic       hold,
  output logic [5:0] code,
  output logic       track_end
);

  localparam int COUNT_WIDTH = $clog2(TRACK_CYCLES + 1);
  localparam logic [COUNT_WIDTH-1:0] COUNT_LAST = COUNT_WIDTH'(TRACK_CYCLES - 1);
  localparam logic [5:0] MID_CODE = 6'd32;

  logic                   high_ref;
  logic                   low_ref;
  logic                   up;
  logic                   down;
  logic                   rising;
  logic                   reversal;
  logic                   step;
  logic [COUNT_WIDTH-1:0] count;
  logic [5:0]             code_next;

  sync2 high_sync (.clk, .rst_n, .d(high), .q(high_ref));
  sync2 low_sync (.clk, .rst_n, .d(low), .q(low_ref));

  // Both asserted is a fault and moves nothing
  assign up   = high_ref && !low_ref;
  assign down = low_ref && !high_ref;

  // Both comparators can change within one ref period only through a fault or a glitch, and a
  // reversal then starts a fresh interval rather than finish the other direction's.
  assign reversal = count != '0 && up != rising;
  assign step     = (up || down) && !reversal && count == COUNT_LAST;

  // Next code
  always_comb begin
    code_next = code;
    if (hold) code_next = MID_CODE;
    else if (step && up && code != 6'd63) code_next = code + 1'b1;
    else if (step && down && code != 6'd0) code_next = code - 1'b1;
  end

  // track_end is registered from the next code, since a decode of code could glitch through 63
  // on a step from 31 to 32.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= MID_CODE;
      track_end <= 1'b0;
    end else begin
      code      <= code_next;
      track_end <= code_next == 6'd0 || code_next == 6'd63;
    end
  end

  // Interval
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count  <= '0;
      rising <= 1'b0;
    end else if (hold || (!up && !down)) begin
      count <= '0;
    end else begin
      rising <= up;
      if (reversal) count <= COUNT_WIDTH'(1);
      else if (count == COUNT_LAST) count <= '0;
      else count <= count + 1'b1;
    end
  end

endmodule
