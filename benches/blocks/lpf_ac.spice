lpf: small-signal response with the switch held closed, and switch on-resistance
.include $ROOT/build/xschem/lpf.spice
.options method=trap

* filter under test, vtune loaded by the varactor share
* The 1G hold resistor is part of the ideal model too. Anything much larger lets junction leakage pull vc1 off its bias.
Xfilter vc1 vtune zero_Xfilter on off 0 lpf
Von on 0 {vdd}
Voff off 0 0
Cvaractor vtune 0 0.25p
Iac 0 vc1 dc 0 ac 1
Rhold vc1 hold 1G
Vhold hold 0 0.85

* on-resistance copy, vtune pulled 10 mV below vc1
Xprobe force probe zero_Xprobe on off 0 lpf
Vforce force 0 0.85
Vsense probe probe_tune 0
Bpull probe_tune 0 v = v(force) - 0.01

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
let zmag = abs(v(vtune))
let zdeg = 180/pi*cph(v(vtune))
wrdata lpf_ac.txt zmag zdeg
shell python3 $ROOT/benches/blocks/lpf_measure.py ac lpf_ac.txt

alter Vforce dc = 0.4
op
let ron = (v(force) - v(xprobe.sample)) / i(Vsense)
let share = ron / ((v(force) - v(probe)) / i(Vsense))
echo "switch_ron_0p4 = $&ron"
echo "switch_share_0p4 = $&share"

alter Vforce dc = 0.85
op
let ron = (v(force) - v(xprobe.sample)) / i(Vsense)
let share = ron / ((v(force) - v(probe)) / i(Vsense))
echo "switch_ron_0p85 = $&ron"
echo "switch_share_0p85 = $&share"

alter Vforce dc = 1.3
op
let ron = (v(force) - v(xprobe.sample)) / i(Vsense)
let share = ron / ((v(force) - v(probe)) / i(Vsense))
echo "switch_ron_1p3 = $&ron"
echo "switch_share_1p3 = $&share"
.endc
.end
