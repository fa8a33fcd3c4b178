// Counts fb edges over a window of ref cycles. The ref side holds a window flag high for the
// requested number of cycles, and the fb side counts its own edges while the synchronised flag is
// high and raises ready once it falls. The ref side takes the count only after ready has fallen and
// risen again, so the count is never read while it moves, and a stopped fb reads as 0.

`timescale 1ns / 1ps

module fb_counter #(
  parameter int WIDTH = 11,
  parameter int TIMEOUT_CYCLES = 16
) (
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  input  logic             fb,
  input  logic             fb_rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] cycles,
  output logic             busy,
  output logic             done,
  output logic [WIDTH-1:0] count
);

  // fb side
  logic             window;
  logic             window_fb;
  logic             window_last;
  logic             ready;
  logic [WIDTH-1:0] edges;

  sync2 window_sync (.clk(fb), .rst_n(fb_rst_n), .d(window), .q(window_fb));

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      window_last <= 1'b0;
      edges       <= '0;
      ready       <= 1'b0;
    end else begin
      window_last <= window_fb;
      if (window_fb) begin
        ready <= 1'b0;
        if (!window_last) edges <= WIDTH'(1);
        else if (edges != '1) edges <= edges + 1'b1;
      end else if (window_last) begin
        ready <= 1'b1;
      end
    end
  end

  // ref side
  typedef enum logic [1:0] {IDLE, OPEN, CLOSE} state_t;

  state_t                         state;
  logic                           ready_ref;
  logic                           cleared;
  logic [WIDTH-1:0]               timer;
  logic [$clog2(TIMEOUT_CYCLES):0] wait_cycles;

  sync2 ready_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(ready), .q(ready_ref));

  assign busy = state != IDLE;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state       <= IDLE;
      window      <= 1'b0;
      cleared     <= 1'b0;
      timer       <= '0;
      wait_cycles <= '0;
      done        <= 1'b0;
      count       <= '0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: begin
          if (start) begin
            window  <= 1'b1;
            cleared <= 1'b0;
            timer   <= cycles - 1'b1;
            state   <= OPEN;
          end
        end

        OPEN: begin
          if (!ready_ref) cleared <= 1'b1;
          if (timer == '0) begin
            window      <= 1'b0;
            wait_cycles <= '0;
            state       <= CLOSE;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        default: begin
          wait_cycles <= wait_cycles + 1'b1;
          if (cleared && ready_ref) begin
            count <= edges;
            done  <= 1'b1;
            state <= IDLE;
          end else if (wait_cycles == TIMEOUT_CYCLES) begin
            count <= '0;
            done  <= 1'b1;
            state <= IDLE;
          end
        end
      endcase
    end
  end

endmodule
