pfd and cp: share of flagged cycles while fb slips against ref
.include $ROOT/build/xschem/pfd.spice
.include $ROOT/build/xschem/cp.spice

.param off=0 vc=0.85 fbper=10n
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* clocks through 50 ohm and kit buffers
vref refsrc 0 pulse(0 {vdd} 10n 150p 150p 4.85n 10n)
rref refsrc refin 50
xbref refin vss vss vddb vddb ref sky130_fd_sc_hd__clkbuf_2
vfb fbsrc 0 pulse(0 {vdd} {10n + off} 150p 150p {fbper / 2 - 150p} {fbper})
rfb fbsrc fbin 50
xbfb fbin vss vss vddb vddb fb sky130_fd_sc_hd__clkbuf_2

x1 ref fb up upb dn dnb wide vddp vss pfd
xload ref wide vss vss vddb vddb wideq sky130_fd_sc_hd__dfxtp_1
x2 up upb dn dnb en preset vc1 vc1 ibuf vddc vss cp
ibias vddc ibuf 20u
ven en 0 {vdd}
vpreset preset 0 0
vvc1 vhold 0 {vc}
rhold vhold vc1 100

.options method=trap
.control
set num_threads=1

* fb 1% fast, then 1% slow: one whole wrap in 100 ref cycles each
alterparam fbper = 9.9e-9
reset
tran 5p 1020.05n 0 20p
meas tran wide_fast integ v(wide) from=20n to=1020n
let slip_fast_flagged_pct = 100 * wide_fast / (v(vddp)[0] * 1000e-9)
print slip_fast_flagged_pct
alterparam fbper = 10.1e-9
reset
tran 5p 1020.05n 0 20p
meas tran wide_slow integ v(wide) from=20n to=1020n
let slip_slow_flagged_pct = 100 * wide_slow / (v(vddp)[0] * 1000e-9)
print slip_slow_flagged_pct
.endc
.end
