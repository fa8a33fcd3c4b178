* Views of the oscillator and both dividers for the settling run, where an XSPICE d_osc
* and the logic's own divider stand in for them outside the IP.

* vtune sees the tuning bank as its varactors (C_var) in series with their gates, which sit on the
* coupling MIM and their bias resistor (C_g, R_g), all fitted to the corner's vtune step run. d_osc
* reads vtune less the gate's move, held inside its table so that the table is never extended.
* The tail reference sees xcp's diode.
.subckt vco_settle outp outn ck ckb ckd b3 b2 b1 b0 vtune vtrk ibias vdd vss
cvaractor vtune gate {varactor_c}
cgate gate vss {gate_c}
rgate gate vss {gate_r}
bcontrol control vss v = min(max(v(vtune) - v(gate), {control_low}), {control_high})
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1
rtie_outp outp vss 1e6
rtie_outn outn vss 1e6
rtie_ck ck vss 1e6
rtie_ckb ckb vss 1e6
rtie_ckd ckd vss 1e6
.ends

* ph0 comes from the logic's divide-by-2; the other phases are unused here
.subckt qgen_settle ck ckb ph0 ph90 ph180 ph270 vdd vss
rtie_ph90 ph90 vss 1e6
rtie_ph180 ph180 vss 1e6
rtie_ph270 ph270 vss 1e6
.ends

* fb comes from the logic's divider; p is unused here
.subckt mmd_settle ck p3 p2 p1 p0 fb vdd vss
rtie_p3 p3 vss 1e6
rtie_p2 p2 vss 1e6
rtie_p1 p1 vss 1e6
rtie_p0 p0 vss 1e6
.ends

* The track's view, track_settle, is cut from the cell's netlist by the bench (comparator_view in
* benches/loop.py), so that its comparators stay exactly those of the cell.
