cp: pump current, up and dn matching and idle tracking over vc1
.include $ROOT/build/xschem/cp.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibuf 20u
eup up 0 vdd 0 0
eupb upb 0 vdd 0 1
edn dn 0 vdd 0 0
ednb dnb 0 vdd 0 1
een en 0 vdd 0 1
vpreset preset 0 0
vvc1 vc1 0 0.85
x1 up upb dn dnb en preset vc1 vc1 ibuf vdd vss cp

.options method=trap
.control
set num_threads=1

* up alone
alter eup gain = 1
alter eupb gain = 0
dc vvc1 0.3 1.4 0.05
let i_ua = 1e6 * i(vvc1)
let supply_ua = -1e6 * i(vdd)
meas dc icp_up_0p4_ua find i_ua at=0.4
meas dc icp_up_0p85_ua find i_ua at=0.85
meas dc icp_up_1p3_ua find i_ua at=1.3
let idle_err = 1000 * (v(x1.idle) - v(vc1))
meas dc idle_err_up_0p4_mv find idle_err at=0.4
meas dc idle_err_up_1p3_mv find idle_err at=1.3
print i_ua idle_err > cp_dc_up.txt

* dn alone
alter eup gain = 0
alter eupb gain = 1
alter edn gain = 1
alter ednb gain = 0
dc vvc1 0.3 1.4 0.05
let i_ua = 1e6 * i(vvc1)
let supply_ua = -1e6 * i(vdd)
meas dc icp_dn_0p4_ua find i_ua at=0.4
meas dc icp_dn_0p85_ua find i_ua at=0.85
meas dc icp_dn_1p3_ua find i_ua at=1.3
let idle_err = 1000 * (v(x1.idle) - v(vc1))
meas dc idle_err_dn_0p4_mv find idle_err at=0.4
meas dc idle_err_dn_1p3_mv find idle_err at=1.3
print i_ua idle_err > cp_dc_dn.txt

* both, so the net current is the mismatch
alter eup gain = 1
alter eupb gain = 0
dc vvc1 0.3 1.4 0.05
let i_ua = 1e6 * i(vvc1)
let supply_ua = -1e6 * i(vdd)
meas dc net_both_0p4_ua find i_ua at=0.4
meas dc net_both_0p85_ua find i_ua at=0.85
meas dc net_both_1p3_ua find i_ua at=1.3
meas dc supply_both_ua find supply_ua at=0.85

* neither
alter eup gain = 0
alter eupb gain = 1
alter edn gain = 0
alter ednb gain = 1
dc vvc1 0.3 1.4 0.05
let i_ua = 1e6 * i(vvc1)
let supply_ua = -1e6 * i(vdd)
meas dc net_idle_0p85_ua find i_ua at=0.85
meas dc supply_idle_ua find supply_ua at=0.85
let idle_err = 1000 * (v(x1.idle) - v(vc1))
meas dc idle_err_0p4_mv find idle_err at=0.4
meas dc idle_err_0p85_mv find idle_err at=0.85
meas dc idle_err_1p3_mv find idle_err at=1.3
print i_ua idle_err v(x1.pg) v(x1.ng) v(x1.sp) v(x1.sn) v(x1.bx) > cp_dc_idle.txt

* disabled with up asserted
alter een gain = 0
alter eup gain = 1
alter eupb gain = 0
dc vvc1 0.3 1.4 0.05
let i_ua = 1e6 * i(vvc1)
let supply_ua = -1e6 * i(vdd)
meas dc off_up_0p85_ua find i_ua at=0.85

* disabled with dn asserted
alter eup gain = 0
alter eupb gain = 1
alter edn gain = 1
alter ednb gain = 0
dc vvc1 0.3 1.4 0.05
let i_ua = 1e6 * i(vvc1)
meas dc off_dn_0p85_ua find i_ua at=0.85
meas dc off_dn_1p3_ua find i_ua at=1.3
.endc
.end
