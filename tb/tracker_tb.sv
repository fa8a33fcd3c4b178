// Self-checking testbench for tracker

`timescale 1ns / 1ps

module tracker_tb;

  localparam int CYCLES = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       high = 1'b0;
  logic       low = 1'b0;
  logic       hold = 1'b0;
  logic [5:0] code;
  logic       track_end;

  tracker #(.TRACK_CYCLES(CYCLES)) dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  // track_end against the code, 1 ns after every edge out of reset
  int end_errors = 0;
  int end_samples = 0;

  always @(posedge clk) begin
    #1;
    if (rst_n === 1'b1) begin
      end_samples++;
      if (track_end !== (code === 6'd0 || code === 6'd63)) end_errors++;
    end
  end

  // The comparators change 3 ns after a ref edge
  task automatic drive(input logic high_level, input logic low_level);
    @(posedge clk);
    #3;
    high = high_level;
    low  = low_level;
  endtask

  task automatic hold_level(input logic level);
    @(posedge clk);
    #3 hold = level;
  endtask

  // Ref edges until the code moves, up to a limit, sampled 1 ns after each edge
  task automatic edges_to_step(input int limit, output int edges);
    logic [5:0] start;

    start = code;
    edges = 0;
    while (code === start && edges < limit) begin
      @(posedge clk);
      #1;
      edges++;
    end
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // A pulse on high of the given width, starting at an offset from a ref edge
  task automatic glitch(input realtime offset, input realtime width);
    @(posedge clk);
    #(offset) high = 1'b1;
    #(width) high = 1'b0;
  endtask

  // Step until the code reaches a target or stops moving. The first step is expected after
  // `first` edges and each later one CYCLES edges after the last, and uneven counts the misses.
  task automatic run_to(input logic [5:0] target, input int first, output int steps,
                        output int uneven);
    int         edges;
    logic [5:0] previous;

    steps  = 0;
    uneven = 0;
    while (code !== target && steps < 70) begin
      previous = code;
      edges_to_step(CYCLES + 3, edges);
      if (code === previous) break;
      if (edges != (steps == 0 ? first : CYCLES)) uneven++;
      steps++;
      if (code !== target) check(!track_end, $sformatf("no track_end at code %0d", code));
    end
  endtask

  int         edges;
  int         steps;
  int         uneven;
  logic [5:0] start;

  initial begin
    // Reset
    #1 rst_n = 1'b0;
    #1;
    check(code === 6'd32 && track_end === 1'b0,
          $sformatf("reset with the clock stopped: code %0d track_end %b", code, track_end));
    high = 1'b1;
    wait_edges(4);
    check(code === 6'd32, $sformatf("reset holds mid-code with high asserted: code %0d", code));
    high = 1'b0;
    #10 rst_n = 1'b1;

    // Inside the window
    wait_edges(5 * CYCLES);
    check(code === 6'd32 && !track_end, $sformatf("inside for 5 intervals: code %0d", code));

    // First step up
    // high reaches the counter through the synchroniser on the third edge after it rises, so the
    // first step lands on edge CYCLES + 2 and the following ones CYCLES apart.
    drive(1'b1, 1'b0);
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd33 && edges == CYCLES + 2,
          $sformatf("first step up: code %0d after %0d edges, expected 33 after %0d", code, edges,
                    CYCLES + 2));
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd34 && edges == CYCLES,
          $sformatf("second step up: code %0d after %0d edges, expected 34 after %0d", code, edges,
                    CYCLES));

    // Back inside
    drive(1'b0, 1'b0);
    edges_to_step(5 * CYCLES, edges);
    check(code === 6'd34, $sformatf("inside again: code held at %0d", code));

    // One period short of an interval, then a full one
    drive(1'b1, 1'b0);
    repeat (CYCLES - 2) @(posedge clk);
    drive(1'b0, 1'b0);
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd34, $sformatf("high for %0d periods: no step, code %0d", CYCLES - 1, code));
    drive(1'b1, 1'b0);
    repeat (CYCLES - 1) @(posedge clk);
    drive(1'b0, 1'b0);
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd35 && edges == 2,
          $sformatf("high for %0d periods: one step 2 edges after high falls, code %0d after %0d edges",
                    CYCLES, code, edges));

    // Interval restarts after a return inside
    drive(1'b1, 1'b0);
    repeat (CYCLES / 2) @(posedge clk);
    drive(1'b0, 1'b0);
    drive(1'b1, 1'b0);
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd36 && edges == CYCLES + 2,
          $sformatf("restart after one period inside: code %0d after %0d edges, expected %0d",
                    code, edges, CYCLES + 2));

    // Down, and up then down directly
    // Both comparators switch at once, so the down interval starts afresh from the reversal.
    drive(1'b0, 1'b1);
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd35 && edges == CYCLES + 2,
          $sformatf("up then down: code %0d after %0d edges, expected 35 after %0d", code, edges,
                    CYCLES + 2));
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd34 && edges == CYCLES, $sformatf("second step down: code %0d after %0d edges", code, edges));

    // Down then up directly, partway through an interval
    wait_edges(CYCLES / 2);
    drive(1'b1, 1'b0);
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd35 && edges == CYCLES + 2,
          $sformatf("down then up: code %0d after %0d edges, expected 35 after %0d", code, edges,
                    CYCLES + 2));

    // Up then down and down then up through the window
    drive(1'b0, 1'b0);
    wait_edges(CYCLES);
    drive(1'b0, 1'b1);
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd34 && edges == CYCLES + 2,
          $sformatf("up, inside, down: code %0d after %0d edges", code, edges));
    drive(1'b0, 1'b0);
    wait_edges(CYCLES);
    drive(1'b1, 1'b0);
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd35 && edges == CYCLES + 2,
          $sformatf("down, inside, up: code %0d after %0d edges", code, edges));

    // Both asserted
    drive(1'b1, 1'b1);
    edges_to_step(5 * CYCLES, edges);
    check(code === 6'd35, $sformatf("both asserted for 5 intervals: code held at %0d", code));

    // One period of both restarts a run
    drive(1'b1, 1'b0);
    repeat (CYCLES / 2) @(posedge clk);
    drive(1'b1, 1'b1);
    drive(1'b1, 1'b0);
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd36 && edges == CYCLES + 2,
          $sformatf("up after one period of both: code %0d after %0d edges", code, edges));

    // Upper end
    run_to(6'd63, CYCLES, steps, uneven);
    check(code === 6'd63 && steps == 27 && uneven == 0 && track_end === 1'b1,
          $sformatf("up to the end: code %0d after %0d steps, %0d uneven, track_end %b", code, steps,
                    uneven, track_end));
    edges_to_step(5 * CYCLES, edges);
    check(code === 6'd63 && track_end === 1'b1,
          $sformatf("5 intervals at the upper end: code %0d track_end %b", code, track_end));
    drive(1'b0, 1'b1);
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd62 && track_end === 1'b0 && edges == CYCLES + 2,
          $sformatf("down from the upper end: code %0d after %0d edges, track_end %b", code, edges,
                    track_end));

    // Lower end
    run_to(6'd0, CYCLES, steps, uneven);
    check(code === 6'd0 && steps == 62 && uneven == 0 && track_end === 1'b1,
          $sformatf("down to the end: code %0d after %0d steps, %0d uneven, track_end %b", code, steps,
                    uneven, track_end));
    edges_to_step(5 * CYCLES, edges);
    check(code === 6'd0 && track_end === 1'b1,
          $sformatf("5 intervals at the lower end: code %0d track_end %b", code, track_end));
    drive(1'b1, 1'b0);
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd1 && track_end === 1'b0 && edges == CYCLES + 2,
          $sformatf("up from the lower end: code %0d after %0d edges, track_end %b", code, edges,
                    track_end));

    // Hold forces mid-code
    wait_edges(CYCLES / 2);
    hold_level(1'b1);
    wait_edges(1);
    check(code === 6'd32, $sformatf("hold: code %0d one edge later", code));
    edges_to_step(5 * CYCLES, edges);
    check(code === 6'd32 && !track_end, $sformatf("hold with high asserted for 5 intervals: code %0d", code));

    // Count resumes from zero after hold
    // hold is in the ref domain, so the first step lands exactly CYCLES edges after it drops.
    hold_level(1'b0);
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd33 && edges == CYCLES,
          $sformatf("after hold: code %0d after %0d edges, expected 33 after %0d", code, edges, CYCLES));

    // Hold clears a partial interval
    wait_edges(CYCLES / 2);
    hold_level(1'b1);
    hold_level(1'b0);
    check(code === 6'd32, $sformatf("one period of hold mid-interval: code %0d", code));
    edges_to_step(3 * CYCLES, edges);
    check(code === 6'd33 && edges == CYCLES,
          $sformatf("one period of hold mid-interval: next step after %0d edges, expected %0d", edges,
                    CYCLES));

    // Hold from the lower end
    // The reversal from up to down starts a fresh interval, so the first step takes CYCLES + 2.
    drive(1'b0, 1'b1);
    run_to(6'd0, CYCLES + 2, steps, uneven);
    check(code === 6'd0 && steps == 33 && uneven == 0 && track_end === 1'b1,
          $sformatf("back at the lower end: code %0d after %0d steps, %0d uneven, track_end %b", code,
                    steps, uneven, track_end));
    hold_level(1'b1);
    wait_edges(1);
    check(code === 6'd32 && track_end === 1'b0,
          $sformatf("hold from the lower end: code %0d track_end %b", code, track_end));
    drive(1'b0, 1'b0);
    hold_level(1'b0);

    // Glitches on high
    // Icarus has no metastability, so a pulse across an edge is always caught for one period and
    // one between edges never is. The silicon may do either, and neither must step.
    start = code;
    for (int k = 0; k < 4 * CYCLES; k++) begin
      glitch(k % 2 == 0 ? 8.0 : 2.0, 4.0);
    end
    wait_edges(3 * CYCLES);
    check(code === start, $sformatf("short pulses on high, one in two caught: code %0d", code));

    // Glitch on high while low is asserted
    // The pulse is caught on the edge inside it and makes one period of both asserted, which
    // restarts the down interval, so the next step comes CYCLES + 2 edges after that edge.
    drive(1'b0, 1'b1);
    repeat (CYCLES / 2) @(posedge clk);
    glitch(8.0, 4.0);
    edges_to_step(3 * CYCLES, edges);
    check(code === start - 6'd1 && edges == CYCLES + 2,
          $sformatf("high glitch restarts the down interval: code %0d after %0d edges, expected %0d",
                    code, edges, CYCLES + 2));

    // A glitch then high held
    drive(1'b0, 1'b0);
    wait_edges(CYCLES);
    start = code;
    glitch(8.0, 4.0);
    drive(1'b1, 1'b0);
    edges_to_step(3 * CYCLES, edges);
    check(code === start + 6'd1 && edges == CYCLES + 2,
          $sformatf("glitch then high held: code %0d after %0d edges, expected %0d", code, edges,
                    CYCLES + 2));

    // Asynchronous reset
    edges_to_step(3 * CYCLES, edges);
    check(code === start + 6'd2, $sformatf("before reset: code %0d", code));
    wait_edges(CYCLES / 2);
    #2 rst_n = 1'b0;
    #1;
    check(code === 6'd32 && !track_end, $sformatf("asynchronous reset: code %0d", code));
    check(end_errors == 0 && end_samples > 100 * CYCLES,
          $sformatf("track_end against the code: %0d errors in %0d edges", end_errors, end_samples));

    $display("tracker_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tracker_tb failed");
    $finish;
  end

endmodule
