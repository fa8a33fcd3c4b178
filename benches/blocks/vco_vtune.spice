* HUTCH oscillator: capacitance on vtune at 100 kHz, band 7, tank at rest
.include $ROOT/build/xschem/coil.spice
.include $ROOT/build/xschem/xcp.spice
.include $ROOT/build/xschem/tankcap.spice
.include $ROOT/build/xschem/vcobuf.spice
.include $ROOT/spice/vco.spice

vdd vdd 0 {vdd}
ibias vdd ibias 100u
vtune vtune 0 dc 0.85 ac 1
vb3 b3 0 0
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}
* stands in for the track's DAC, held at mid-code
vtrack_dac vtrk 0 {vdd / 2}
xvco outp outn ck ckb ckd b3 b2 b1 b0 vtune vtrk ibias vdd 0 vco
cck ck 0 10f
cckb ckb 0 10f
cckd ckd 0 10f

.control
set num_threads=1
alter vtune dc = 0.45
ac lin 1 100k 100k
let vtune_c045_ff = 1e15 * imag(-i(vtune)) / (2 * pi * 100e3)
print vtune_c045_ff
alter vtune dc = 0.85
ac lin 1 100k 100k
let vtune_c085_ff = 1e15 * imag(-i(vtune)) / (2 * pi * 100e3)
print vtune_c085_ff
alter vtune dc = 1.25
ac lin 1 100k 100k
let vtune_c125_ff = 1e15 * imag(-i(vtune)) / (2 * pi * 100e3)
print vtune_c125_ff
.endc
.end
