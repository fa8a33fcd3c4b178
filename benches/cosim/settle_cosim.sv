// hutch_ctrl with the feedback divider and divide-by-2, clocked by a phase-domain oscillator

`timescale 1ps / 1ps

// d_cosim connects each vector's nodes most significant bit first:
//   in  = {ck, ref, rst_n, wide, vtok, track_high, track_low}
//   out = {fb, ph0, band[3:0], pump_en, preset, bias_en, lock, lol, cal_fail, cfg_err, track_code[5:0],
//          track_hold}
// Plusargs are those of hutch_ctrl_cosim.
module settle_cosim #(
  parameter int TRACK_CYCLES = 90000
) (
  input  logic [6:0]  in,
  output logic [19:0] out
);

  logic        ck;
  logic        ref_clk;
  logic        rst_n;
  logic        wide;
  logic        vtok;
  logic        track_high;
  logic        track_low;
  logic        fb = 1'b0;
  logic        ph0 = 1'b0;
  logic [3:0]  p;
  logic [17:0] control;

  assign {ck, ref_clk, rst_n, wide, vtok, track_high, track_low} = in;
  assign out = {fb, ph0, control};

  hutch_ctrl_cosim #(
    .TRACK_CYCLES(TRACK_CYCLES)
  ) logic_block (
    .in  ({ref_clk, rst_n, fb, wide, vtok, track_high, track_low}),
    .out ({p, control})
  );

  // Divider
  // fb rises on the ck edge that ends a division and stays high for HIGH_COUNT ck cycles (the
  // divider run reads 8.1 to 8.2). The ratio 16 + p is read READ_COUNT ck cycles after fb rises,
  // as the divider cells read the p that the modulator set on that fb edge.
  localparam int HIGH_COUNT = 8;
  localparam int READ_COUNT = 8;

  int count = 0;
  int ratio = 24;

  always @(posedge ck) begin
    ph0 <= !ph0;
    if (count == READ_COUNT) ratio <= 16 + p;
    if (count == ratio - 1) begin
      count <= 0;
      fb    <= 1'b1;
    end else begin
      count <= count + 1;
      if (count == HIGH_COUNT - 1) fb <= 1'b0;
    end
  end

endmodule
