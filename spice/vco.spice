* HUTCH LC oscillator: coil, cross-coupled core, tuning bank and tank buffers

.subckt vco outp outn ck ckb ckd b3 b2 b1 b0 vtune vtrk ibias vdd vss
xcoil outp outn vdd vss coil
xcore outp outn ibias vdd vss xcp
xtank outp outn b3 b2 b1 b0 vtune vtrk vdd vss tankcap
xbuf outp outn ck ckb ckd vdd vss vcobuf
.ends vco
