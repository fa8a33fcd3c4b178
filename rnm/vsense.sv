// Vtune sense: the oscillator's tail enable with its hysteresis, and the window flag vtok.

`timescale 1ns / 1fs

module vsense_rnm (
  input  logic en,
  input  real  vtune,
  output logic tail_en,
  output logic vtok
);

  import rnm_params::*;

  real tail_on;
  real tail_off;
  real vtok_low;
  real vtok_high;
  bit  en_bad = 1'b0;

  initial begin
    tail_on = get("sense.tail_on_v");
    tail_off = get("sense.tail_off_v");
    vtok_low = get("sense.vtok_low_v");
    vtok_high = get("sense.vtok_high_v");
    if (tail_off >= tail_on) $fatal(1, "vsense_rnm: the tail must turn off below where it turns on");
    if (vtok_low >= vtok_high) $fatal(1, "vsense_rnm: the vtok window is empty");
    tail_en = 1'b0;
    vtok = 1'b0;

    // A filter that starts in lock sets vtune at time zero, maybe before the block below waits on it
    #0 compare();
  end

  always @(en or vtune) compare();

  // Both outputs are held low while en is low, and the tail comparator then starts from off
  task automatic compare();
    if (en !== 1'b1) begin
      tail_en = 1'b0;
      vtok = 1'b0;
    end else begin
      if (tail_en !== 1'b1 && vtune > tail_on) tail_en = 1'b1;
      else if (tail_en === 1'b1 && vtune < tail_off) tail_en = 1'b0;
      vtok = vtune > vtok_low && vtune < vtok_high;
    end

    // Assertion, once an episode, from the end of time zero
    if ($isunknown(en) && $realtime > 0.0 && !en_bad) begin
      en_bad = 1'b1;
      violation("vsense_rnm: en unknown");
    end else if (!$isunknown(en)) begin
      en_bad = 1'b0;
    end
  endtask

endmodule
