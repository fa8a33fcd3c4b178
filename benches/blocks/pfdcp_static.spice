pfd and cp: lock-state charge, pulse widths and power with vc1 held
.include $ROOT/build/xschem/pfd.spice
.include $ROOT/build/xschem/cp.spice

.param off=0 vc=0.85
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* clocks through 50 ohm and kit buffers
* The static phase error is the blocks bench's (benches/pump.py), with ref and fb driven as in the top level.
vref refsrc 0 pulse(0 {vdd} 10n 150p 150p 4.85n 10n)
rref refsrc refin 50
xbref refin vss vss vddb vddb ref sky130_fd_sc_hd__clkbuf_2
vfb fbsrc 0 pulse(0 {vdd} {10n + off} 150p 150p 4.85n 10n)
rfb fbsrc fbin 50
xbfb fbin vss vss vddb vddb fb sky130_fd_sc_hd__clkbuf_2

x1 ref fb up upb dn dnb wide vddp vss pfd
xload ref wide vss vss vddb vddb wideq sky130_fd_sc_hd__dfxtp_1
x2 up upb dn dnb en preset vc1 vc1 ibuf vddc vss cp
ibias vddc ibuf 20u
ven en 0 {vdd}
vpreset preset 0 0
vvc1 vc1 0 {vc}

.options method=trap
.control
set num_threads=1
* zero offset at 0.85 V: charge per cycle, pulse width, alignment and power
alterparam vc = 0.85
alterparam off = 0
reset
tran 2p 80n 0 10p
meas tran q0 integ i(vvc1) from=45n to=75n
let lock_charge_fc = 1e15 * q0 / 3
meas tran up_on trig v(up) val=0.9 rise=5 targ v(up) val=0.9 fall=5
meas tran dn_on trig v(dn) val=0.9 rise=5 targ v(dn) val=0.9 fall=5
meas tran ref_to_up trig v(ref) val=0.9 rise=5 targ v(up) val=0.9 rise=5
meas tran up_upb_rise trig v(up) val=0.9 rise=5 targ v(upb) val=0.9 fall=5
meas tran up_upb_fall trig v(up) val=0.9 fall=5 targ v(upb) val=0.9 rise=5
meas tran dn_dnb_rise trig v(dn) val=0.9 rise=5 targ v(dnb) val=0.9 fall=5
meas tran dn_dnb_fall trig v(dn) val=0.9 fall=5 targ v(dnb) val=0.9 rise=5
meas tran ipfd avg i(vddp) from=45n to=75n
meas tran icp avg i(vddc) from=45n to=75n
let pfd_power_mw = -1e3 * ipfd * 1.8
let cp_power_mw = -1e3 * icp * 1.8
let up_on_ps = 1e12 * up_on
let dn_on_ps = 1e12 * dn_on
print lock_charge_fc up_on_ps dn_on_ps pfd_power_mw cp_power_mw
wrdata pfdcp_static_lock.txt v(up) v(upb) v(dn) v(dnb) i(vvc1) v(x2.sp) v(x2.sn) v(x2.idle)
.endc
.end
