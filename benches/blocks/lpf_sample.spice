lpf: sampled third pole at 100 MHz, vc1 held at three levels
.include $ROOT/build/xschem/lpf.spice
.options method=trap

* reference clock, 50 ohm source with 150 ps edges
Vclock clock_source 0 pulse(0 {vdd} 1n 150p 150p 4.85n 10n)
Rclock clock_source clock 50
Vdd vdd 0 {vdd}

* copy at 0.4 V
Xsmp_0p4 clock 0 0 vdd vdd smp_0p4 sky130_fd_sc_hd__inv_2
Xsmpb_0p4 smp_0p4 0 0 vdd vdd smpb_0p4 sky130_fd_sc_hd__inv_2
Xfilter_0p4 vc1_0p4 vtune_0p4 zero_Xfilter_0p4 smp_0p4 smpb_0p4 0 lpf
Cvaractor_0p4 vtune_0p4 0 0.25p
Rhold_0p4 vc1_0p4 hold_0p4 1meg
Vhold_0p4 hold_0p4 0 0.4

* copy at 0.85 V
Xsmp_0p85 clock 0 0 vdd vdd smp_0p85 sky130_fd_sc_hd__inv_2
Xsmpb_0p85 smp_0p85 0 0 vdd vdd smpb_0p85 sky130_fd_sc_hd__inv_2
Xfilter_0p85 vc1_0p85 vtune_0p85 zero_Xfilter_0p85 smp_0p85 smpb_0p85 0 lpf
Cvaractor_0p85 vtune_0p85 0 0.25p
Rhold_0p85 vc1_0p85 hold_0p85 1meg
Vhold_0p85 hold_0p85 0 0.85

* copy at 1.3 V
Xsmp_1p3 clock 0 0 vdd vdd smp_1p3 sky130_fd_sc_hd__inv_2
Xsmpb_1p3 smp_1p3 0 0 vdd vdd smpb_1p3 sky130_fd_sc_hd__inv_2
Xfilter_1p3 vc1_1p3 vtune_1p3 zero_Xfilter_1p3 smp_1p3 smpb_1p3 0 lpf
Cvaractor_1p3 vtune_1p3 0 0.25p
Rhold_1p3 vc1_1p3 hold_1p3 1meg
Vhold_1p3 hold_1p3 0 1.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 201n 0 5p
wrdata lpf_sample.txt v(smp_0p4) v(vtune_0p4) v(vc1_0p4) v(smp_0p85) v(vtune_0p85) v(vc1_0p85) v(smp_1p3) v(vtune_1p3) v(vc1_1p3) v(smpb_0p85)
shell python3 $ROOT/benches/blocks/lpf_measure.py tran lpf_sample.txt 0p4 0p85 1p3
.endc
.end
