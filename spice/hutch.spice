* HUTCH analog top: oscillator, quadrature divider, feedback divider, detector, pump, filter, bias, track

.subckt hutch ref fb p3 p2 p1 p0 b3 b2 b1 b0 en preset bias_en ph0 ph90 ph180 ph270 wide vtok
+ code5 code4 code3 code2 code1 code0 hold high low vdd vss

* bias, tail gating and oscillator
* The tail starts only once vtune is above about 0.47 V, so the varactor never sees the swing at 0 V.
xbias bias_en tail_en itail ibuf vdd vss bias
xsense vtune bias_en tail_en vtok vdd vss vsense
xvco outp outn ck ckb ckd b3 b2 b1 b0 vtune vtrk itail vdd vss vco

* outputs and feedback divider
xqgen ck ckb ph0 ph90 ph180 ph270 vdd vss qgen
xmmd ckd p3 p2 p1 p0 fb vdd vss mmd

* reference to the detector and sample clocks
* The detector sees ref two buffers late, so the sampling switch has opened before any pump pulse starts.
xrefbuf1 ref vss vss vdd vdd ref1 sky130_fd_sc_hd__clkbuf_2
xrefbuf2 ref1 vss vss vdd vdd refd sky130_fd_sc_hd__clkbuf_2
xsmp ref vss vss vdd vdd smp sky130_fd_sc_hd__clkinv_2
xsmpb smp vss vss vdd vdd smpb sky130_fd_sc_hd__clkinv_2

* fb to the detector
* fb reaches the detector through the same two buffers as ref, so that both flip-flops see the same
* edge and the logic's load on fb does not move the static phase error.
xfbbuf1 fb vss vss vdd vdd fb1 sky130_fd_sc_hd__clkbuf_2
xfbbuf2 fb1 vss vss vdd vdd fbd sky130_fd_sc_hd__clkbuf_2

* detector, pump and filter
xpfd refd fbd up upb dn dnb wide vdd vss pfd
xcp up upb dn dnb en preset vc1 zero ibuf vdd vss cp
xlpf vc1 vtune zero smp smpb vss lpf

* track: window comparators on C1's node, and the DAC and its filter into the tracking section
xtrack zero code5 code4 code3 code2 code1 code0 hold high low vtrk vdd vss track
.ends
