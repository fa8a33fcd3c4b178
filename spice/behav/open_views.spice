* Views for the preset search's first round, which only picks the band: the oscillator runs with its
* bias, vtune sense, phase generator and serializer loads, and the feedback divider, detector and
* pump are left out. The open-loop runs keep the pump off, so none of them acts on the oscillator.

* fb is held low; the divider's load on ckd is left out
.subckt mmd_open ck p3 p2 p1 p0 fb vdd vss
rtie_fb fb vss 1e6
.ends

* no detector: its outputs are held low
.subckt pfd_open ref fb up upb dn dnb wide vdd vss
rtie_up up vss 1e6
rtie_upb upb vss 1e6
rtie_dn dn vss 1e6
rtie_dnb dnb vss 1e6
rtie_wide wide vss 1e6
.ends

* no pump: its reference branch stays as the bias cell's load, as in cp (L=1 W=4), and vc1 and zero
* keep only a leak of 1 Tohm, so the filter holds vtune at its initial value (130 s time constant)
.subckt cp_open up upb dn dnb en preset vc1 zero ibuf vdd vss
xdiode ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
rleak_vc1 vc1 vss 1e12
rleak_zero zero vss 1e12
.ends
