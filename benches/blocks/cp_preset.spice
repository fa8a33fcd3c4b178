cp: cold-start preset of vc1 into the loop filter, pump disabled
.include $ROOT/build/xschem/cp.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibuf 20u
eup up 0 vdd 0 1
eupb upb 0 vdd 0 0
edn dn 0 vdd 0 0
ednb dnb 0 vdd 0 1
ven en 0 0
vpreset preset 0 pwl(0 0 100n 0 250n {vdd})
x1 up upb dn dnb en preset vc1 mid ibuf vdd vss cp

* loop filter
xr1 vc1 mid vss sky130_fd_pr__res_high_po_0p69 l=26.5 mult=1
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=245 l=245 mf=1
xc2 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=59 l=59 mf=1
.ic v(vc1)=0 v(mid)=0

.options method=trap
.control
set num_threads=1
tran 10n 40u 0 20n
meas tran preset_v find v(vc1) at=40u
let band = v(vc1) - preset_v
meas tran settle_lo when band=-5m cross=last
let preset_settle_us = 1e6 * settle_lo
let preset_supply_ua = -1e6 * i(vdd)
meas tran preset_supply_avg_ua avg preset_supply_ua from=30u to=40u
print preset_v preset_settle_us
.endc
.end
