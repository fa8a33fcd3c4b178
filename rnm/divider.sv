// Feedback divider (MMD) in the phase domain. A division ends when the oscillator's phase has
// advanced by 16 + p cycles since the last one ended, and fb rises fb_delay_s later. p is read
// read_s after each fb edge, the end of the window in which the divider's timing rule lets p
// settle, and sets the division that has just begun. The edge time is solved from the
// oscillator's phase, frequency and chirp, and solved again whenever those change.
//
// A bench that starts in lock gives +fb_first_s=T, the first fb edge, and +fb_excess_s=X, by
// which the first division is longer than its ratio (a transistor divider's first division from
// its operating point); else the first edge comes a whole division after the oscillator starts.

`timescale 1ns / 1fs

module fbdiv_rnm (
  input  real        phase,
  input  real        freq,
  input  real        chirp,
  input  real        stamp,
  input  logic       changed,
  input  logic [3:0] p,
  output logic       fb
);

  import rnm_params::*;

  // fb stays high for eight oscillator periods, as the divider's last stage holds it
  localparam int HIGH_CYCLES = 8;

  real read_delay;
  real fb_delay;
  real first_edge;
  real excess = 0.0;
  bit  has_first_edge;
  bit  started = 1'b0;
  bit  armed = 1'b0;
  int  generation = 0;
  real target;
  int  ratio;

  initial begin
    read_delay = get("divider.read_s");
    fb_delay = get("divider.fb_delay_s");
    has_first_edge = $value$plusargs("fb_first_s=%g", first_edge);
    void'($value$plusargs("fb_excess_s=%g", excess));
    if (read_delay <= 0.0 || fb_delay < 0.0) $fatal(1, "fbdiv_rnm: read time must be positive, fb delay not negative");
    fb = 1'b0;
  end

  function automatic real now_s();
    return $realtime * 1.0e-9;
  endfunction

  function automatic real phase_now();
    real dt = now_s() - stamp;
    return phase + freq * dt + 0.5 * chirp * dt * dt;
  endfunction

  function automatic real freq_now();
    return freq + chirp * (now_s() - stamp);
  endfunction

  // Ratio of the division that has just begun
  task automatic read_ratio();
    if ($isunknown(p)) begin
      violation("fbdiv_rnm: p unknown when read");
      ratio = 24;
    end else begin
      ratio = 16 + p;
      if (ratio < 23 || ratio > 26) violation($sformatf("fbdiv_rnm: ratio %0d outside 23 to 26", ratio));
    end
  endtask

  // Solve 0.5 chirp t^2 + f t = remaining for the first positive t, and wait for it
  task automatic arm();
    real remaining;
    real f;
    real root;
    real wait_s;

    generation++;
    remaining = target - phase_now();
    f = freq_now();
    if (remaining <= 0.0) begin
      wait_s = 0.0;
    end else begin
      root = f * f + 2.0 * chirp * remaining;
      if (f <= 0.0 || root < 0.0) return;
      wait_s = 2.0 * remaining / (f + $sqrt(root));
    end
    fork
      timer(generation, wait_s);
    join_none
  endtask

  task automatic timer(int ticket, real wait_s);
    #(wait_s * 1.0e9);
    if (ticket != generation || !armed) return;

    // The division has ended: fb follows after its delay, and the next division is counted now
    armed = 1'b0;
    fb <= #(fb_delay * 1.0e9) 1'b1;
    fb <= #((fb_delay + HIGH_CYCLES / freq_now()) * 1.0e9) 1'b0;
    #((fb_delay + read_delay) * 1.0e9);
    read_ratio();
    target = target + ratio + excess * freq_now();
    excess = 0.0;
    armed = 1'b1;
    arm();
  endtask

  always @(changed) begin
    if (armed) begin
      arm();
    end else if (!started && freq > 0.0) begin
      started = 1'b1;
      if (has_first_edge) begin
        target = phase_now() + freq_now() * (first_edge - fb_delay - now_s());
      end else begin
        read_ratio();
        target = phase_now() + ratio;
      end
      armed = 1'b1;
      arm();
    end
  end

endmodule
