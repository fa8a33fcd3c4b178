* HUTCH oscillator start-up from the supply, band 15 at vtune 0.4 V
.include $ROOT/build/xschem/coil.spice
.include $ROOT/build/xschem/xcp.spice
.include $ROOT/build/xschem/tankcap.spice
.include $ROOT/build/xschem/vcobuf.spice

* core and tank on one supply, buffers on another, both ramped over 20 ns
vcore vddc 0 pwl(0 0 20n {vdd})
vbuf vddb 0 pwl(0 0 20n {vdd})
ibias vddc ibias pwl(0 0 20n 100u)
vtune vtune 0 0.4
* stands in for the track's DAC at mid-code, ramped with the supply
vtrack_dac vtrk 0 pwl(0 0 20n {vdd / 2})
vb3 b3 0 pwl(0 0 20n {vdd})
vb2 b2 0 pwl(0 0 20n {vdd})
vb1 b1 0 pwl(0 0 20n {vdd})
vb0 b0 0 pwl(0 0 20n {vdd})

xcoil outp outn vddc 0 coil
xcore outp outn ibias vddc 0 xcp
xtank outp outn b3 b2 b1 b0 vtune vtrk vddc 0 tankcap
xbuf outp outn ck ckb ckd vddb 0 vcobuf
cck ck 0 10f
cckb ckb 0 10f
cckd ckd 0 10f

* The circuit is symmetric, so it needs a seed: 0.1 fC across the tank at 25 ns,
* about the tank's own kT/C charge.
ikick outn outp pulse(0 2u 25n 10p 10p 30p 1)

.options method=trap
.control
set num_threads=1
tran 5p 140n 0 5p
wrdata wave.txt v(outp) v(outn) v(ck) v(ckb) v(ckd) i(vcore) i(vbuf) v(vddc)
.endc
.end
