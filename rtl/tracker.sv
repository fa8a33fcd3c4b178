// Temperature tracking. The track's two comparators on C1's node are synchronised to ref, and while
// exactly one of them is asserted the code takes one step every TRACK_CYCLES cycles, up while vtune
// is above the window and down while it is below, stopping at 0 and 63. Any cycle with vtune inside
// the window restarts the interval, and hold forces mid-code and clears it.

`timescale 1ns / 1ps

module tracker #(
  parameter int TRACK_CYCLES = 10000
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
  logic [COUNT_WIDTH-1:0] count;

  sync2 high_sync (.clk, .rst_n, .d(high), .q(high_ref));
  sync2 low_sync (.clk, .rst_n, .d(low), .q(low_ref));

  // Both asserted is a fault and moves nothing
  assign up        = high_ref && !low_ref;
  assign down      = low_ref && !high_ref;
  assign track_end = code == 6'd0 || code == 6'd63;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= MID_CODE;
      count  <= '0;
      rising <= 1'b0;
    end else if (hold) begin
      code  <= MID_CODE;
      count <= '0;
    end else if (!up && !down) begin
      count <= '0;
    end else begin
      rising <= up;

      // Both comparators can change within one ref period only through a fault or a glitch, and
      // a reversal then starts a fresh interval rather than finish the other direction's.
      if (count != '0 && up != rising) begin
        count <= COUNT_WIDTH'(1);
      end else if (count == COUNT_LAST) begin
        count <= '0;
        if (up && code != 6'd63) code <= code + 1'b1;
        if (down && code != 6'd0) code <= code - 1'b1;
      end else begin
        count <= count + 1'b1;
      end
    end
  end

endmodule
