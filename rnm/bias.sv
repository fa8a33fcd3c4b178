// Bias start-up: ready rises settle_s after en, and falls with en.

`timescale 1ns / 1fs

module bias_rnm (
  input  logic en,
  output logic ready
);

  import rnm_params::*;

  real settle;
  int  generation = 0;

  // +bias_settled starts with the bias settled, as the step decks do
  initial begin
    settle = $test$plusargs("bias_settled") ? 0.0 : get("bias.settle_s");
    ready = 1'b0;
  end

  task automatic start(int ticket);
    #(settle * 1.0e9);
    if (ticket == generation && en === 1'b1) ready = 1'b1;
  endtask

  always @(en) begin
    generation++;
    if (en === 1'b1) begin
      fork
        start(generation);
      join_none
    end else begin
      ready = 1'b0;
    end
  end

endmodule
