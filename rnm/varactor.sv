// Capacitance that the varactor puts on vtune. It follows the fitted C-V table on the
// oscillator's vtune grid when the parameter file has one, else a single value: the settled load
// of the step run (oscillator.varactor_f) in series with the gate branch that the filter adds, or
// the load under the tank's swing when the set has no step run.

`timescale 1ns / 1fs

module varactor_rnm (
  input  real vtune,
  output real cvar
);

  import rnm_params::*;

  real grid[];
  real table_f[];
  int  points;

  initial begin
    points = count("oscillator.vtune_cap_table_f");
    if (points > 0) begin
      if (points != count("oscillator.vtune_v")) $fatal(1, "varactor_rnm: C-V table and vtune grid differ in length");
      grid = new[points];
      table_f = new[points];
      foreach (grid[k]) begin
        grid[k] = get($sformatf("oscillator.vtune_v.%0d", k));
        table_f[k] = get($sformatf("oscillator.vtune_cap_table_f.%0d", k));
      end
    end
    cvar = has("oscillator.varactor_f") ? get("oscillator.varactor_f") : get("oscillator.vtune_cap_f");
  end

  always @(vtune) begin : follow
    int k;
    if (points > 1) begin
      k = 0;
      while (k < points - 2 && vtune > grid[k + 1]) k++;
      if (vtune <= grid[0]) cvar = table_f[0];
      else if (vtune >= grid[points - 1]) cvar = table_f[points - 1];
      else cvar = table_f[k] + (table_f[k + 1] - table_f[k]) * (vtune - grid[k]) / (grid[k + 1] - grid[k]);
    end
  end

endmodule
