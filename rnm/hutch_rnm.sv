// Analog part of the PLL as real-number models, with the ports that the logic drives and reads.
// The oscillator runs while the bias is ready and the vtune sense enables its tail. drift_hz is
// added to every band's frequency, for a die that heats or a slip case. The track's edges, LSB and
// time constants come from the parameter set when it holds them, else the model's defaults.

`timescale 1ns / 1fs

module hutch_rnm (
  input  logic       ref_clk,
  input  logic [3:0] p,
  input  logic [3:0] band,
  input  logic       pump_en,
  input  logic       preset,
  input  logic       bias_en,
  input  logic [5:0] track_code,
  input  logic       track_hold,
  input  real        drift_hz,
  output logic       fb,
  output logic       wide,
  output logic       vtok,
  output logic       track_high,
  output logic       track_low
);

  import rnm_params::*;

  logic up;
  logic dn;
  logic smp;
  logic ready;
  logic tail_en;
  logic running;
  logic changed;
  real  icp;
  real  cvar;
  real  vc1;
  real  zero;
  real  vtune;
  real  vtune_slope;
  real  vtrk;
  real  vtrk_slope;
  real  phase;
  real  freq;
  real  chirp;
  real  stamp;

  bias_rnm bias (.en(bias_en), .ready);

  vsense_rnm sense (.en(bias_en), .vtune, .tail_en, .vtok);

  assign running = ready & tail_en;

  pfdcp_rnm detector (.ref_clk, .fb, .en(pump_en), .up, .dn, .wide, .icp);

  lpf_rnm filter (.ref_clk, .icp, .preset, .cvar, .vc1, .zero, .vtune, .vtune_slope, .smp);

  varactor_rnm varactor (.vtune, .cvar);

  track_rnm track (.zero, .code(track_code), .hold(track_hold), .high(track_high), .low(track_low), .vtrk,
                   .vtrk_slope);

  osc_rnm oscillator (.band, .vtune, .vtune_slope, .vtrk, .vtrk_slope, .drift_hz, .run(running), .phase, .freq,
                      .chirp, .stamp, .changed);

  fbdiv_rnm divider (.phase, .freq, .chirp, .stamp, .changed, .p, .fb);

  initial begin
    if (has("track.lsb_v"))
      track.configure(get("track.high_rise_v"), get("track.high_fall_v"), get("track.low_fall_v"),
                      get("track.low_rise_v"), get("track.lsb_v"), get("track.tau_s"), get("track.hold_tau_s"));
  end

endmodule
