pfd and cp: static phase error, lock-state charge and power with vc1 held
.include $ROOT/build/xschem/pfd.spice
.include $ROOT/build/xschem/cp.spice

.param off=0 vc=0.85
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* clocks through 50 ohm and kit buffers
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
let vcs = vector(3)
let vcs[0] = 0.4
let vcs[1] = 0.85
let vcs[2] = 1.3
let offs = vector(2)
let offs[0] = -20e-12
let offs[1] = 20e-12
let charge = vector(6)
let ivc = 0
while ivc < 3
  let iof = 0
  while iof < 2
    let vcval = vcs[ivc]
    let ofval = offs[iof]
    alterparam vc = $&vcval
    alterparam off = $&ofval
    reset
    tran 2p 80n 0 10p
    meas tran qcyc integ i(vvc1) from=45n to=75n
    let charge[2 * ivc + iof] = qcyc / 3
    let iof = iof + 1
  end
  let ivc = ivc + 1
end

* zero-charge offset by linear interpolation, charge in fC
let q = 1e15 * charge
let spe = vector(3)
let ivc = 0
while ivc < 3
  let qm = q[2 * ivc]
  let qp = q[2 * ivc + 1]
  let spe[ivc] = 1e12 * (offs[0] - qm * (offs[1] - offs[0]) / (qp - qm))
  let ivc = ivc + 1
end
let q_m20_0p4_fc = q[0]
let q_p20_0p4_fc = q[1]
let q_m20_0p85_fc = q[2]
let q_p20_0p85_fc = q[3]
let q_m20_1p3_fc = q[4]
let q_p20_1p3_fc = q[5]
let static_pe_0p4_ps = spe[0]
let static_pe_0p85_ps = spe[1]
let static_pe_1p3_ps = spe[2]
let static_pe_ps = vecmax(abs(spe))
print q_m20_0p4_fc q_p20_0p4_fc q_m20_0p85_fc q_p20_0p85_fc q_m20_1p3_fc q_p20_1p3_fc
print static_pe_0p4_ps static_pe_0p85_ps static_pe_1p3_ps static_pe_ps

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
