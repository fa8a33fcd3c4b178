bias: start-up on a supply ramp, on an enable edge and on a tail_en edge
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/xcp.spice
.options method=trap xmu=0.49

* supply ramps in 1 us with en and tail_en tied to it
Vramp ramp 0 pwl(0 0 100n 0 1.1u {vdd})
Xramp ramp ramp itail_ramp ibuf_ramp ramp 0 bias
Vtail_ramp itail_ramp tail_ramp 0
Xcore_ramp ramp ramp tail_ramp ramp 0 xcp
Vbuf_ramp ibuf_ramp buf_ramp 0
XMbuf_ramp buf_ramp buf_ramp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1

* supply up, en and tail_en rise together at 1 us
Vdd vdd 0 {vdd}
Ven enin 0 pwl(0 0 1u 0 1.00015u {vdd})
Xenbuf enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xedge en en itail_edge ibuf_edge vdd 0 bias
Vtail_edge itail_edge tail_edge 0
Xcore_edge vdd vdd tail_edge vdd 0 xcp
Vbuf_edge ibuf_edge buf_edge 0
XMbuf_edge buf_edge buf_edge 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1

* en up from the start, tail_en rises at 2 us
Vtail_en tailin 0 pwl(0 0 2u 0 2.00015u {vdd})
Xtailbuf tailin 0 0 vdd vdd tail_en sky130_fd_sc_hd__buf_2
Xtail vdd tail_en itail_tail ibuf_tail vdd 0 bias
Vtail_tail itail_tail tail_tail 0
Xcore_tail vdd vdd tail_tail vdd 0 xcp
Vbuf_tail ibuf_tail buf_tail 0
XMbuf_tail buf_tail buf_tail 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
tran 1n 4u 0 2n
let itail_ramp = i(Vtail_ramp)
let ibuf_ramp = i(Vbuf_ramp)
let itail_edge = i(Vtail_edge)
let ibuf_edge = i(Vbuf_edge)
let itail_tail = i(Vtail_tail)
let ibuf_tail = i(Vbuf_tail)
wrdata bias_start.txt itail_ramp ibuf_ramp itail_edge ibuf_edge itail_tail ibuf_tail
shell python3 $ROOT/benches/blocks/bias_measure.py bias_start.txt ramp=1.1e-6 edge=1e-6 tail=2e-6
.endc
.end
