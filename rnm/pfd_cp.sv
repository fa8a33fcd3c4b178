// Tri-state detector and charge pump. up rises on ref and dn on fb, and once both are high they
// clear after reset_pulse_s. The pump sources icp_up_a while up is high and sinks icp_dn_a while
// dn is high. As in the pfd cell, a cycle is flagged when fb has not come flag_lag_s after ref, or
// when dn has been high since fb came flag_lead_s or more before ref, and wide is that flag
// registered on the next ref edge.

`timescale 1ns / 1fs

module pfdcp_rnm (
  input  logic ref_clk,
  input  logic fb,
  input  logic en,
  output logic up,
  output logic dn,
  output logic wide,
  output real  icp
);

  import rnm_params::*;

  real icp_up;
  real icp_dn;
  real reset_pulse;
  real flag_lag;
  real flag_lead;
  real ref_delay;
  real fb_delay;

  // The measured zero-charge offset is met by skewing the detector's inputs. Without the skew the
  // model would balance at reset_pulse_s times the current mismatch alone.
  initial begin : setup
    real balance;
    real skew;

    icp_up = get("pump.icp_up_a");
    icp_dn = get("pump.icp_dn_a");
    reset_pulse = get("pump.reset_pulse_s");
    flag_lag = get("pump.flag_lag_s");
    flag_lead = get("pump.flag_lead_s");
    if (icp_up <= 0.0 || icp_dn <= 0.0 || reset_pulse <= 0.0)
      $fatal(1, "pfdcp_rnm: pump currents and reset pulse must be positive");

    if (icp_dn >= icp_up) balance = reset_pulse * (icp_dn - icp_up) / icp_up;
    else balance = reset_pulse * (icp_dn - icp_up) / icp_dn;
    skew = get("pump.offset_s") - balance;
    ref_delay = skew > 0.0 ? skew : 0.0;
    fb_delay = skew < 0.0 ? -skew : 0.0;

    up = 1'b0;
    dn = 1'b0;
    wide = 1'b0;
    icp = 0.0;
  end

  // Detector inputs
  logic ref_in = 1'b0;
  logic fb_in = 1'b0;
  logic ref_late = 1'b0;
  logic clearing = 1'b0;
  logic lag = 1'b0;
  logic lead = 1'b0;
  real  fb_time = -1.0;

  always @(ref_clk) ref_in <= #(ref_delay * 1.0e9) ref_clk;
  always @(fb) fb_in <= #(fb_delay * 1.0e9) fb;

  // Flip-flops with the delayed reset. An edge that lands while the reset is held is lost.
  always @(posedge ref_in) if (!clearing) up = 1'b1;
  always @(posedge fb_in) if (!clearing) dn = 1'b1;

  always @(posedge (up && dn)) begin
    #(reset_pulse * 1.0e9);
    clearing = 1'b1;
    up = 1'b0;
    dn = 1'b0;
    #(reset_pulse * 1.0e9);
    clearing = 1'b0;
  end

  // Pump
  always @(up or dn or en) icp = en === 1'b1 ? (up ? icp_up : 0.0) - (dn ? icp_dn : 0.0) : 0.0;

  // Wide-pulse flag, timed from the port edges so that the thresholds are the measured ones
  always @(ref_clk) ref_late <= #(flag_lag * 1.0e9) ref_clk;
  always @(posedge fb) fb_time = $realtime * 1.0e-9;

  always @(posedge ref_late) lag = up && fb_time < $realtime * 1.0e-9 - flag_lag;

  always @(posedge ref_clk) begin
    wide = lag || lead;
    lead = dn && fb_time >= 0.0 && $realtime * 1.0e-9 - fb_time >= flag_lead;
  end

endmodule
