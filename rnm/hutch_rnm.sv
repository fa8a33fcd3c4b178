// Analog part of the PLL as real-number models, with the ports that the logic drives and reads.
// The oscillator's tail runs once the bias has started; the vtune sense that gates it at cold
// start has no model yet, so a run that needs it starts with vtune in the control window.

`timescale 1ns / 1fs

module hutch_rnm (
  input  logic       ref_clk,
  input  logic [3:0] p,
  input  logic [3:0] band,
  input  logic       pump_en,
  input  logic       preset,
  input  logic       bias_en,
  output logic       fb,
  output logic       wide
);

  logic up;
  logic dn;
  logic smp;
  logic ready;
  logic changed;
  real  icp;
  real  cvar;
  real  vc1;
  real  vtune;
  real  vtune_slope;
  real  phase;
  real  freq;
  real  chirp;
  real  stamp;

  bias_rnm bias (.en(bias_en), .ready);

  pfdcp_rnm detector (.ref_clk, .fb, .en(pump_en), .up, .dn, .wide, .icp);

  lpf_rnm filter (.ref_clk, .icp, .preset, .cvar, .vc1, .vtune, .vtune_slope, .smp);

  varactor_rnm varactor (.vtune, .cvar);

  osc_rnm oscillator (.band, .vtune, .vtune_slope, .run(ready), .phase, .freq, .chirp, .stamp, .changed);

  fbdiv_rnm divider (.phase, .freq, .chirp, .stamp, .changed, .p, .fb);

endmodule
