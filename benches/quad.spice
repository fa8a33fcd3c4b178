* HUTCH quad bench: tank buffers, divide-by-2 and phase buffers, driven by a current-fed tank

.include $ROOT/spice/qgen.spice

.param fosc=2.4e9
.param tosc={1/fosc}
.param itail=2.1m
.param edge={0.1*tosc}
.param wtune=18.6

* tank: our coil, a kit MIM pair tuned to fosc, and the commutated tail current of the pair
vtank ct 0 {vdd}
xcoil tp tn ct 0 coil
xtune1 tp tn sky130_fd_pr__cap_mim_m3_1 W={wtune} L={wtune} MF=1
xtune2 tn tp sky130_fd_pr__cap_mim_m3_1 W={wtune} L={wtune} MF=1
cwp tp 0 20f
cwn tn 0 20f
ipair tp 0 pulse(0 {itail} 0 {edge} {edge} {tosc/2-edge} {tosc}) ac 1 180
ipairb tn 0 pulse({itail} 0 0 {edge} {edge} {tosc/2-edge} {tosc}) ac 1

* device under test on its own supply
vq vdd_q 0 {vdd}
xbuf tp tn ck ckb ckd vdd_q 0 vcobuf
xq ck ckb ph0 ph90 ph180 ph270 vdd_q 0 qgen

* loads on their own supply: the feedback divider's first cell on ckd, dividing by 2
vload vload 0 {vdd}
xmmd ckd 0 vload mmd_out mmd_mod vload 0 div23

* serializer load of each phase
.subckt serializer_load in vdd vss
xinv in vss vss vdd vdd out sky130_fd_sc_hd__clkinv_8
cwire in vss 40f
cout out vss 50f
.ends serializer_load
xload0 ph0 vload 0 serializer_load
xload90 ph90 vload 0 serializer_load
xload180 ph180 vload 0 serializer_load
xload270 ph270 vload 0 serializer_load

.options method=trap
.control
set num_threads=1
set numdgt=15
set wr_vecnames
set wr_singlescale
let width = 18.6
let fprevious = 2.4e9

foreach mhz 2400 2500
  alterparam fosc = {$mhz}e6

  * Tune the MIM pair to the drive frequency from the tank's zero-phase point. The third pass
  * only checks the second, and the transient runs on that circuit.
  let fdrive = {$mhz}e6
  let fstart = 0.8 * fdrive
  let fstop = 1.2 * fdrive
  let width = width * fprevious / fdrive
  foreach pass 1 2 3
    alterparam wtune = $&width
    reset
    ac lin 161 $&fstart $&fstop
    let phase = ph(v(tp) - v(tn))
    let tank_hz = 0
    meas ac tank_hz when phase=0 cross=1
    let width = width * tank_hz / fdrive
  end
  let tank_mhz = tank_hz / 1e6
  echo "tank_mhz_$mhz = $&tank_mhz"
  let fprevious = fdrive

  * The divide-by-2 starts from its all-high state as the tank builds up, which takes
  * up to 8 ns at ss, so the measured window (the last 12 output periods) starts near 10 ns.
  * 100 steps a cycle read the same quadrature error as 200 to within 0.004 deg on four ss
  * samples, at 38% less CPU; 50 steps read it within 0.032 deg of 100 and the duty within
  * 0.01 points on four ss samples (1.587/1.591, 2.153/2.143, 1.537/1.569 and 1.455/1.459 deg),
  * at 25% less CPU again.
  let tstep = 1 / (fdrive * 50)
  tran $&tstep 20n 0 $&tstep
  wrdata quad_{$mhz}.txt v(vdd_q) v(ck) v(ckb) v(ph0) v(ph90) v(ph180) v(ph270) i(vq) v(tp) v(tn)
end
.endc
.end
