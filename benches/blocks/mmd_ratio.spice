* mmd: every ratio 16 to 31 at 3.0 GHz and 2.45 GHz, power at 2.5 GHz
.include $ROOT/build/xschem/div23.spice
.include $ROOT/spice/mmd.spice

.param tck=333.333p p3v=0 p2v=0 p1v=0 p0v=0

* oscillator buffer stand-in; ck starts low, as ckd does in the loop's decks: with ck high the
* operating point at ff, 1.71 V, 125 C failed gmin stepping, fb started at mid-rail and the first
* cycles miscounted
vclock clock_source 0 pulse({vdd} 0 0 30p 30p {tck/2-30p} {tck})
rsource clock_source clock_drive 50
xdriver clock_drive 0 0 vdd vdd ck sky130_fd_sc_hd__clkinv_4

vsupply vdd 0 {vdd}
vdivider vdd_mmd 0 {vdd}
vp3 p3 0 {p3v*vdd}
vp2 p2 0 {p2v*vdd}
vp1 p1 0 {p1v*vdd}
vp0 p0 0 {p0v*vdd}

xmmd ck p3 p2 p1 p0 fb vdd_mmd 0 mmd

* phase detector flop as the fb load
xload fb 0 vdd 0 0 vdd vdd load_q sky130_fd_sc_hd__dfrtp_1

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* static ratios at 3.0 GHz and 2.45 GHz
foreach period 333.333e-12 408.163e-12
  let ratio = 16
  while ratio < 32
    let b3 = floor(ratio/8) - 2*floor(ratio/16)
    let b2 = floor(ratio/4) - 2*floor(ratio/8)
    let b1 = floor(ratio/2) - 2*floor(ratio/4)
    let b0 = ratio - 2*floor(ratio/2)
    alterparam tck = $period
    alterparam p3v = $&b3
    alterparam p2v = $&b2
    alterparam p1v = $&b1
    alterparam p0v = $&b0
    reset
    let tstop = 6.5*ratio*$period
    let tstep = $period/50
    tran $&tstep $&tstop 0 $&tstep
    set ratio_text = "$&ratio"
    let mhz = floor(1e-6/$period + 0.5)
    set mhz_text = "$&mhz"
    wrdata fb_{$mhz_text}_{$ratio_text}.txt v(fb) v(vdd)
    destroy all
    let ratio = ratio + 1
  end
end

* power of the four cells at 2.5 GHz, ratio 24
alterparam tck = 400e-12
alterparam p3v = 1
alterparam p2v = 0
alterparam p1v = 0
alterparam p0v = 0
reset
tran 8e-12 60e-9 0 8e-12
wrdata power_2500_24.txt v(fb) v(vdd) i(vdivider)
.endc
.end
