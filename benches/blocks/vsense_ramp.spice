vsense: tail and window thresholds on a slow vtune ramp, up then down
.include $ROOT/build/xschem/vsense.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/xcp.spice
.options method=trap xmu=0.49

Vdd vdd 0 {vdd}

* en from a kit buffer, as from the logic's flip-flop
Ven enin 0 pwl(0 0 4u 0 4.00015u {vdd})
Xenbuf enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* vtune through the filter's last resistor and capacitor, held at 0.85 V while en is low
Vramp ramp 0 pwl(0 0.85 2u 0.85 3u 0 8u 0 32u 1.2 56u 0)
XR3 ramp vtune 0 sky130_fd_pr__res_high_po_0p35 L=7.05
XC3 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1

* sense, loaded by the bias cell with the oscillator core and by a flip-flop
Xsense vtune en tail_en vtok vdd 0 vsense
Xbias en tail_en itail ibuf vdd 0 bias
Xcore vdd vdd itail vdd 0 xcp
XMbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
Xflop 0 vtok vdd 0 0 vdd vdd flop sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
tran 20n 57u 0 20n
wrdata sense.txt v(vtune) v(tail_en) v(vtok)
let vdd_level = v(vdd)[0]
shell python3 $ROOT/benches/blocks/sense_measure.py sense.txt $&vdd_level
.endc
.end
