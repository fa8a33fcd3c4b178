// Start-up sequencer. After reset it turns the bias on with the filter preset and the pump off,
// waits for the bias to settle and for vtok to stay high, runs the band search and then hands the
// filter to the pump. A calibration restart goes back to the vtok wait, and a kept-band retune
// holds lock detection off while the loop settles.

`timescale 1ns / 1ps

module sequencer #(
  parameter int BIAS_CYCLES = 200,
  parameter int VTOK_CYCLES = 16,
  parameter int VTOK_TIMEOUT = 4000,
  parameter int SETTLE_CYCLES = 2048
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
  output logic lol_clear
);

  localparam int TIMER_WIDTH = $clog2(BIAS_CYCLES > VTOK_TIMEOUT ? BIAS_CYCLES : VTOK_TIMEOUT);

  typedef enum logic [2:0] {BIAS, PRESET, SEARCH, RUN, STOP} state_t;

  state_t                              state;
  logic [TIMER_WIDTH-1:0]              timer;
  logic [$clog2(VTOK_CYCLES)-1:0]      vtok_run;
  logic [$clog2(SETTLE_CYCLES + 1)-1:0] settle;

  assign calibrating = state == SEARCH;
  assign lock_enable = state == RUN && settle == '0 && !cal_fail;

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
    end else begin
      search_start <= 1'b0;
      search_abort <= 1'b0;
      lol_clear    <= 1'b0;
      bias_en      <= 1'b1;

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

            if (vtok && vtok_run == VTOK_CYCLES - 1) begin
              search_start <= 1'b1;
              state        <= SEARCH;
            end else if (timer == TIMER_WIDTH'(VTOK_TIMEOUT - 1)) begin
              cal_fail <= 1'b1;
              state    <= STOP;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          SEARCH: begin
            if (search_done) begin
              pump_en  <= 1'b1;
              preset   <= 1'b0;
              cal_fail <= search_fail;
              settle   <= '0;
              state    <= RUN;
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
