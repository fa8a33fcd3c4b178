// Second-order MASH 1-1 modulator that sets the divider bits p from the fb clock.
// Two 16-bit accumulators are cascaded: the first adds frac, the second adds the first one's
// residue, and the output c is the first carry plus the difference of the second carry, so c
// runs from -1 to 2 and averages exactly frac / 65536. p = n_int + c - 16, registered.

`timescale 1ns / 1ps

module mash11 #(
  parameter CLOCK_EDGE = "rising"
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  n_int,
  input  logic [15:0] frac,
  input  logic        frac_en,
  output logic [3:0]  p
);

  // Clock edge
  logic clock;

  if (CLOCK_EDGE == "falling") begin : g_falling
    assign clock = ~clk;
  end else begin : g_rising
    assign clock = clk;
  end

  // Accumulators
  // Stage 2 adds the new residue sum1[15:0], so the carries line up without a register on carry 1.
  // Both stages come from one three-operand sum, whose top bits are carry 1 plus carry 2. Two 16-bit
  // adds in series mapped to about 7.9 ns at ss_100C_1v60 (Yosys and ABC, no wire load), too close
  // to the 8.5 ns fb period once the flop delays are added.
  logic [15:0] acc1;
  logic [15:0] acc2;
  logic        carry2_last;
  logic [16:0] sum1;
  logic [17:0] sum3;
  logic        carry2;

  assign sum1   = {1'b0, acc1} + {1'b0, frac};
  assign sum3   = {2'b0, acc1} + {2'b0, frac} + {2'b0, acc2};
  assign carry2 = sum3[16] ^ sum1[16];

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      acc1        <= '0;
      acc2        <= '0;
      carry2_last <= 1'b0;
    end else if (!frac_en) begin
      acc1        <= '0;
      acc2        <= '0;
      carry2_last <= 1'b0;
    end else begin
      acc1        <= sum1[15:0];
      acc2        <= sum3[15:0];
      carry2_last <= carry2;
    end
  end

  // Divider bits
  // Reset must give n_int - 16 even while fb is stopped, and an async load of a variable maps to
  // no kit flop. So each bit is held twice, in a flop reset to 0 and in one set to 1, and
  // reset_value picks between them only while the two differ. From the first edge on they are
  // equal and p = p_low whatever n_int does, so p moves only on the clock edge.
  logic [3:0] reset_value;
  logic [3:0] p_next;
  logic [3:0] p_low;
  logic [3:0] p_high;

  // c = carry 1 + carry 2 - carry2_last, so p_next picks one of three sums made from registers alone
  logic [3:0] p_base;

  assign reset_value = 4'(n_int - 5'd16);
  assign p_base      = reset_value - 4'(carry2_last);

  assign p_next = !frac_en ? reset_value
                  : sum3[17] ? p_base + 4'd2
                  : sum3[16] ? p_base + 4'd1
                  : p_base;

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      p_low  <= 4'b0000;
      p_high <= 4'b1111;
    end else begin
      p_low  <= p_next;
      p_high <= p_next;
    end
  end

  assign p = p_low | (p_high & reset_value);

endmodule
