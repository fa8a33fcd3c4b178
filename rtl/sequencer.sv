// Start-up sequencer. After reset it turns the bias on with the filter preset and the pump off,
// waits for the bias to settle and for vtok to stay high, runs the band search and then hands the
// filter to the pump. A calibration restart goes back to the vtok wait, and a kept-band retune
// holds lock detection off while the loop settles. track_hold keeps the tracker at mid-code until
// a search passes, and the search waits until vtrk has had HOLD_CYCLES to reach mid-code.

`timescale 1ns / 1ps

module sequencer #(
  parameter int BIAS_CYCLES = 200,
  parameter int VTOK_CYCLES = 16,
  parameter int VTOK_TIMEOUT = 4000,
  parameter int SETTLE_CYCLES = 2048,
  parameter int HOLD_CYCLES = 550
) (
  input  logic clk,
  input  logic rst_n,
  input  logic vtok,
  input  logic recal,
  input  logic retune,
  input  logic search_done,
  input  logic search_fail,
  output logic bias_en,
  output logic preset,
  output logic pump_en,
  output logic cal_fail,
  output logic search_start,
  output logic search_abort,
  output logic calibrating,
  output logic lock_enable,
  output logic lol_clear,
  output logic track_hold
);

  localparam int TIMER_WIDTH = $clog2(BIAS_CYCLES > VTOK_TIMEOUT ? BIAS_CYCLES : VTOK_TIMEOUT);

  typedef enum logic [2:0] {BIAS, PRESET, SEARCH, RUN, STOP} state_t;

  state_t                              state;
  logic [TIMER_WIDTH-1:0]              timer;
  logic [$clog2(VTOK_CYCLES)-1:0]      vtok_run;
  logic [$clog2(SETTLE_CYCLES + 1)-1:0] settle;
  logic [$clog2(HOLD_CYCLES + 1)-1:0]   held;
  logic                                 hold_done;

  assign calibrating = state == SEARCH;
  assign lock_enable = state == RUN && settle == '0 && !cal_fail;
  assign hold_done   = held == ($clog2(HOLD_CYCLES + 1))'(HOLD_CYCLES);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= BIAS;
      timer        <= '0;
      vtok_run     <= '0;
      settle       <= '0;
      bias_en      <= 1'b0;
      preset       <= 1'b0;
      pump_en      <= 1'b0;
      cal_fail     <= 1'b0;
      search_start <= 1'b0;
      search_abort <= 1'b0;
      lol_clear    <= 1'b0;
      track_hold   <= 1'b1;
      held         <= '0;
    end else begin
      search_start <= 1'b0;
      search_abort <= 1'b0;
      lol_clear    <= 1'b0;
      bias_en      <= 1'b1;

      // Hold time
      // The track's hold bypasses its filter, and vtrk needs up to 5 us from either end of the DAC
      // (ss) to come within a quarter step of mid-code. A search that counted sooner would see
      // the tracking offset left from before the restart.
      if (!track_hold) held <= '0;
      else if (!hold_done) held <= held + 1'b1;

      // The bias wait ignores a restart, as the search that follows uses the new setting anyway.
      if (recal && state != BIAS) begin
        state        <= PRESET;
        timer        <= '0;
        vtok_run     <= '0;
        settle       <= '0;
        preset       <= 1'b1;
        pump_en      <= 1'b0;
        cal_fail     <= 1'b0;
        search_abort <= 1'b1;
        lol_clear    <= 1'b1;
        track_hold   <= 1'b1;
        held         <= '0;
      end else begin
        case (state)
          BIAS: begin
            preset <= 1'b1;
            if (timer == TIMER_WIDTH'(BIAS_CYCLES - 1)) begin
              timer <= '0;
              state <= PRESET;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          PRESET: begin
            if (!vtok) vtok_run <= '0;
            else if (vtok_run != VTOK_CYCLES - 1) vtok_run <= vtok_run + 1'b1;

            if (vtok && vtok_run == VTOK_CYCLES - 1 && hold_done) begin
              search_start <= 1'b1;
              state        <= SEARCH;
            end else if (timer == TIMER_WIDTH'(VTOK_TIMEOUT - 1)) begin
              cal_fail <= 1'b1;
              state    <= STOP;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // A failed search keeps the tracker held. The loop then sits on a rail, and the code
          // would only walk to an end and raise track_end beside cal_fail.
          SEARCH: begin
            if (search_done) begin
              pump_en    <= 1'b1;
              preset     <= 1'b0;
              cal_fail   <= search_fail;
              track_hold <= search_fail;
              settle     <= '0;
              state      <= RUN;
            end
          end

          RUN: begin
            if (retune) settle <= SETTLE_CYCLES;
            else if (settle != '0) settle <= settle - 1'b1;
          end

          default: ;
        endcase
      end
    end
  end

endmodule
