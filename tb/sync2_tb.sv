// Self-checking testbench for sync2

`timescale 1ns / 1ps

module sync2_tb;

  logic clk = 1'b0;
  logic clock_running = 1'b0;
  logic rst_n;
  logic d = 1'b0;
  logic q_low;
  logic q_high;

  sync2 dut_low (.clk, .rst_n, .d, .q(q_low));
  sync2 #(.RESET_VALUE(1'b1)) dut_high (.clk, .rst_n, .d, .q(q_high));

  always #5 if (clock_running) clk = ~clk;

  `include "check.svh"

  // Edges from d rising to q rising
  task automatic latency(output int edges);
    edges = 0;
    while (q_low !== 1'b1 && edges < 10) begin
      @(posedge clk);
      #1;
      edges++;
    end
  endtask

  int edges;

  initial begin
    // Reset with the clock stopped
    #1 rst_n = 1'b0;
    #1;
    check(q_low === 1'b0 && q_high === 1'b1,
          $sformatf("reset with clock stopped: q %b and %b", q_low, q_high));

    // Held in reset while clocked
    d = 1'b1;
    clock_running = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check(q_low === 1'b0 && q_high === 1'b1,
          $sformatf("reset with clock running and d high: q %b and %b", q_low, q_high));

    // Two edges from d to q
    d = 1'b0;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check(q_low === 1'b0 && q_high === 1'b0, $sformatf("d low after release: q %b and %b", q_low, q_high));
    @(negedge clk);
    d = 1'b1;
    latency(edges);
    check(edges == 2, $sformatf("d rising reaches q after %0d edges, expected 2", edges));
    @(negedge clk);
    d = 1'b0;
    @(posedge clk);
    #1;
    check(q_low === 1'b1, "q still high one edge after d falls");
    @(posedge clk);
    #1;
    check(q_low === 1'b0, "q low two edges after d falls");

    // Asynchronous reset
    d = 1'b1;
    repeat (3) @(posedge clk);
    #2;
    rst_n = 1'b0;
    #1;
    check(q_low === 1'b0 && q_high === 1'b1,
          $sformatf("asynchronous reset between edges: q %b and %b", q_low, q_high));

    $display("sync2_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sync2_tb failed");
    $finish;
  end

endmodule
