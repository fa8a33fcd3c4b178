lpf: pump-like charge at every reference edge, sampled against a switch held closed
.include $ROOT/build/xschem/lpf.spice
.options method=trap

* reference clock, 50 ohm source with 150 ps edges
Vclock clock_source 0 pulse(0 {vdd} 1n 150p 150p 4.85n 10n)
Rclock clock_source clock 50
Vdd vdd 0 {vdd}

* sampled copy
Xsmp clock 0 0 vdd vdd smp_sampled sky130_fd_sc_hd__inv_2
Xsmpb smp_sampled 0 0 vdd vdd smpb_sampled sky130_fd_sc_hd__inv_2
Xsampled vc1_sampled vtune_sampled zero_Xsampled smp_sampled smpb_sampled 0 lpf
Cvaractor_sampled vtune_sampled 0 0.25p
Rhold_sampled vc1_sampled hold 1meg
Ipump_sampled 0 vc1_sampled pulse(0 100u 1.075n 10p 10p 40p 10n)
Ileak_sampled vc1_sampled 0 0.5u

* copy with the switch held closed
Xclosed vc1_closed vtune_closed zero_Xclosed vdd 0 0 lpf
Cvaractor_closed vtune_closed 0 0.25p
Rhold_closed vc1_closed hold 1meg
Ipump_closed 0 vc1_closed pulse(0 100u 1.075n 10p 10p 40p 10n)
Ileak_closed vc1_closed 0 0.5u

* Pulses start at the 50% point of the reference edge, slightly before smp has fallen, which is harsher than a real detector.
* Each pulse carries 5 fC and the 0.5 uA sink takes it back over the cycle, so vc1 repeats as in lock.
Vhold hold 0 0.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 601n 0 5p
wrdata lpf_pump.txt v(smp_sampled) v(vtune_sampled) v(vc1_sampled) v(vtune_closed) v(vc1_closed)
shell python3 $ROOT/benches/blocks/lpf_measure.py tran lpf_pump.txt sampled closed
.endc
.end
