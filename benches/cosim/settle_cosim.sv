// Feedback divider and divide-by-2 around mash11, clocked by a phase-domain oscillator

`timescale 1ps / 1ps

// d_cosim connects each vector's nodes most significant bit first:
//   in  = {ck}
//   out = {fb, ph0}
// Plusargs: +n_int=N +frac=F set the ratio N.F (24 and 0 when left out).
module settle_cosim (
  input  logic [0:0] in,
  output logic [1:0] out
);

  logic        ck;
  logic        fb = 1'b0;
  logic        ph0 = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  p;
  int          n_int = 24;
  int          frac = 0;

  assign ck  = in[0];
  assign out = {fb, ph0};

  initial begin
    void'($value$plusargs("n_int=%d", n_int));
    void'($value$plusargs("frac=%d", frac));
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
  end

  mash11 modulator (
    .clk     (fb),
    .rst_n   (rst_n),
    .n_int   (5'(n_int)),
    .frac    (16'(frac)),
    .frac_en (1'b1),
    .p       (p)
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
