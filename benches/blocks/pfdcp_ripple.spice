pfd and cp: lock-state ripple on vc1 into the loop filter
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
x2 up upb dn dnb en preset vc1 mid ibuf vddc vss cp
ibias vddc ibuf 20u
ven en 0 {vdd}
vpreset preset 0 0
xr1 vc1 mid vss sky130_fd_pr__res_high_po_0p69 l=26.5 mult=1
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=245 l=245 mf=1
xc2 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=59 l=59 mf=1
.ic v(vc1)={vc} v(mid)={vc}

.options method=trap
.control
set num_threads=1
tran 2p 120n 0 10p
meas tran vc1_start find v(vc1) at=100n
meas tran vc1_end find v(vc1) at=110n
meas tran vc1_max max v(vc1) from=100n to=110n
meas tran vc1_min min v(vc1) from=100n to=110n
let ripple_pp_mv = 1000 * (vc1_max - vc1_min)
let ripple_step_mv = 1000 * (vc1_end - vc1_start)
print ripple_pp_mv ripple_step_mv
wrdata pfdcp_ripple.txt v(vc1) v(mid)
.endc
.end
