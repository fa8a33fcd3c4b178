// Configuration registers. Integer, fraction and band override are staged by writes and applied
// together by a commit, which is refused when N.F would leave 24.0 to 25.0. An accepted commit
// restarts calibration when it lands far from the N.F of the last band search, during a search, or
// with a new override, and otherwise asks for a kept-band retune. Under an unchanged override every
// commit keeps the band, however far it moves N.F.

`timescale 1ns / 1ps

module regs #(
  parameter int RECAL_STEP = 983
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [1:0]  addr,
  input  logic [15:0] wdata,
  input  logic        calibrating,
  input  logic        cal_start,
  output logic [4:0]  n_int,
  output logic [15:0] frac,
  output logic        override_en,
  output logic [3:0]  override_code,
  output logic        cfg_err,
  output logic        recal,
  output logic        retune
);

  localparam logic [4:0] INT_LOW  = 5'd24;
  localparam logic [4:0] INT_HIGH = 5'd25;

  // Staged values
  logic [4:0]  int_staged;
  logic        int_wide;
  logic [15:0] frac_staged;
  logic        override_en_staged;
  logic [3:0]  override_code_staged;

  // N.F of the last band search, in steps of 2^-16
  logic [20:0] cal_ratio;

  // Commit decision
  logic        commit;
  logic        restart;
  logic        legal;
  logic        far;
  logic        override_changed;
  logic [21:0] distance;

  assign commit  = we && addr == 2'd3 && wdata[0];
  assign restart = we && addr == 2'd3 && wdata[1];
  assign legal   = !int_wide
                   && (int_staged == INT_LOW || (int_staged == INT_HIGH && frac_staged == '0));

  logic [20:0] staged_ratio;

  assign staged_ratio = {int_staged, frac_staged};
  assign distance     = staged_ratio >= cal_ratio ? {1'b0, staged_ratio} - {1'b0, cal_ratio}
                                                  : {1'b0, cal_ratio} - {1'b0, staged_ratio};

  // RECAL_STEP is 0.015 of N.F (1.5 MHz at the oscillator), what half a band step and the drift
  // from -40 to 125 C leave of the control window
  assign far = distance > 22'(RECAL_STEP);
  assign override_changed = override_en_staged != override_en
                            || (override_en_staged && override_code_staged != override_code);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      int_staged           <= INT_LOW;
      int_wide             <= 1'b0;
      frac_staged          <= '0;
      override_en_staged   <= 1'b0;
      override_code_staged <= '0;
      n_int                <= INT_LOW;
      frac                 <= '0;
      override_en          <= 1'b0;
      override_code        <= '0;
      cal_ratio            <= {INT_LOW, 16'd0};
      cfg_err              <= 1'b0;
      recal                <= 1'b0;
      retune               <= 1'b0;
    end else begin
      recal  <= 1'b0;
      retune <= 1'b0;

      if (cal_start) cal_ratio <= {n_int, frac};

      if (we) begin
        case (addr)
          2'd0: frac_staged <= wdata;
          2'd1: begin
            int_staged <= wdata[4:0];
            int_wide   <= |wdata[15:5];
          end
          2'd2: begin
            override_en_staged   <= wdata[4];
            override_code_staged <= wdata[3:0];
          end
          default: ;
        endcase
      end

      if (commit && legal) begin
        n_int         <= int_staged;
        frac          <= frac_staged;
        override_en   <= override_en_staged;
        override_code <= override_code_staged;
        cfg_err       <= 1'b0;
        if (restart || calibrating || override_changed || (far && !override_en_staged)) recal <= 1'b1;
        else retune <= 1'b1;
      end else begin
        if (commit) cfg_err <= 1'b1;
        if (restart) recal <= 1'b1;
      end
    end
  end

endmodule
