* HUTCH qgen block run: four phases from ck and ckb at 2.2 to 2.8 GHz into serializer loads

.include $ROOT/build/xschem/div2q.spice
.include $ROOT/build/xschem/qbuf.spice
.include $ROOT/spice/qgen.spice

.param fck=2.45e9
.param tck={1/fck}

* stand-in for the oscillator buffers
vsrc vsrc 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 100p 40p 40p {tck/2-40p} {tck})
vclkb clkb_src 0 pulse(0 {vdd} {100p+tck/2} 40p 40p {tck/2-40p} {tck})
rclk clk_src clk_in 50
rclkb clkb_src clkb_in 50
xdrvb clk_in 0 0 vsrc vsrc ckb sky130_fd_sc_hd__clkinv_4
xdrv clkb_in 0 0 vsrc vsrc ck sky130_fd_sc_hd__clkinv_4
cck ck 0 2f
cckb ckb 0 2f

* device under test on its own supply
vq vdd_q 0 {vdd}
xq ck ckb ph0 ph90 ph180 ph270 vdd_q 0 qgen

* serializer load of each phase
.subckt serializer_load in vdd vss
xinv in vss vss vdd vdd out sky130_fd_sc_hd__clkinv_8
cwire in vss 40f
cout out vss 50f
.ends serializer_load
xload0 ph0 vsrc 0 serializer_load
xload90 ph90 vsrc 0 serializer_load
xload180 ph180 vsrc 0 serializer_load
xload270 ph270 vsrc 0 serializer_load

.options method=trap
.control
set num_threads=1
set numdgt=15
set wr_vecnames
set wr_singlescale
foreach mhz 2400 2450 2500 2200 2800
  alterparam fck={$mhz}e6
  reset
  tran 1p 20n
  wrdata quad_{$mhz}.txt v(vdd_q) v(ck) v(ckb) v(ph0) v(ph90) v(ph180) v(ph270) i(vq)
end
.endc
.end
