// Band search by fb edge counts. Each bit from the MSB down is tried over a short window and kept
// when fb runs fast (frequency falls as the code rises). The final code and its neighbour on the
// side its count points to are then counted over a long window, the nearer is kept, and fail is
// judged on that code's own long count. An enabled override skips the counting.

`timescale 1ns / 1ps

module band_search #(
  parameter int TRIAL_CYCLES = 256,
  parameter int FINE_CYCLES = 1024,
  parameter int BAND_SETTLE = 8,
  parameter int CAL_TOL = 7
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        override_en,
  input  logic [3:0]  override_code,
  output logic        measure_start,
  output logic [10:0] measure_cycles,
  input  logic        measure_busy,
  input  logic        measure_done,
  input  logic [10:0] measure_count,
  output logic [3:0]  band,
  output logic        done,
  output logic        fail
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;
  typedef enum logic [1:0] {TRIAL, FINAL, NEIGHBOUR} phase_t;

  state_t      state;
  phase_t      phase;
  logic [1:0]  trial_bit;
  logic [$clog2(BAND_SETTLE + 1)-1:0] settle;
  logic [3:0]  final_band;
  logic [11:0] final_error;
  logic [11:0] error;

  // Distance of the long count from its target
  always_comb begin
    if (measure_count >= 11'(FINE_CYCLES)) error = 12'(measure_count) - 12'(FINE_CYCLES);
    else error = 12'(FINE_CYCLES) - 12'(measure_count);
  end

  assign measure_cycles = phase == TRIAL ? 11'(TRIAL_CYCLES) : 11'(FINE_CYCLES);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      phase         <= TRIAL;
      trial_bit     <= 2'd3;
      settle        <= '0;
      band          <= 4'b1000;
      final_band    <= '0;
      final_error   <= '0;
      measure_start <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
    end else begin
      measure_start <= 1'b0;
      done          <= 1'b0;

      if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              fail <= 1'b0;
              if (override_en) begin
                band <= override_code;
                done <= 1'b1;
              end else begin
                band      <= 4'b1000;
                phase     <= TRIAL;
                trial_bit <= 2'd3;
                settle    <= '0;
                state     <= SETTLE;
              end
            end
          end

          // Let the new band and the divider settle before a window opens
          SETTLE: begin
            if (settle != BAND_SETTLE) begin
              settle <= settle + 1'b1;
            end else if (!measure_busy) begin
              measure_start <= 1'b1;
              state         <= COUNT;
            end
          end

          default: begin
            if (measure_done) begin
              settle <= '0;
              state  <= SETTLE;
              case (phase)
                TRIAL: begin
                  if (measure_count <= 11'(TRIAL_CYCLES)) band[trial_bit] <= 1'b0;
                  if (trial_bit != 2'd0) begin
                    band[trial_bit - 1'b1] <= 1'b1;
                    trial_bit <= trial_bit - 1'b1;
                  end else begin
                    phase <= FINAL;
                  end
                end

                FINAL: begin
                  final_band  <= band;
                  final_error <= error;
                  if (measure_count > 11'(FINE_CYCLES) && band != 4'd15) begin
                    band  <= band + 1'b1;
                    phase <= NEIGHBOUR;
                  end else if (measure_count < 11'(FINE_CYCLES) && band != 4'd0) begin
                    band  <= band - 1'b1;
                    phase <= NEIGHBOUR;
                  end else begin
                    fail  <= error > 12'(CAL_TOL);
                    done  <= 1'b1;
                    state <= IDLE;
                  end
                end

                default: begin
                  if (error < final_error) begin
                    fail <= error > 12'(CAL_TOL);
                  end else begin
                    band <= final_band;
                    fail <= final_error > 12'(CAL_TOL);
                  end
                  done  <= 1'b1;
                  state <= IDLE;
                end
              endcase
            end
          end
        endcase
      end
    end
  end

endmodule
