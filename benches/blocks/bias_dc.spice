bias: output currents, supply range, tail gating, shutdown and power
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/xcp.spice
.options method=trap

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtail_en tail_en 0 {vdd}
Xbias en tail_en itail ibuf vdd 0 bias

* loads: the oscillator core with its tank at vdd, and the pump's buffer diode
Vtail itail tail_load 0
Vcore vdd tank 0
Xcore tank tank tail_load vdd 0 xcp
Vbuf ibuf buf_load 0
XMbuf buf_load buf_load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1

.control
set num_threads=1
set numdgt=15
op
let tail_current = i(Vtail) * 1e6
let core_current = i(Vcore) * 1e3
let buf_current = i(Vbuf) * 1e6
let power = (-i(Vdd) - i(Vcore)) * v(vdd) * 1e6
echo "itail_ua = $&tail_current"
echo "core_ma = $&core_current"
echo "ibuf_ua = $&buf_current"
echo "power_uw = $&power"
let tail_node = v(itail)
echo "tail_node_v = $&tail_node"

dc Vdd 1.71 1.89 0.09
let tail = i(Vtail) * 1e6
let buf = i(Vbuf) * 1e6
let tail_low = tail[0]
let tail_high = tail[2]
let buf_low = buf[0]
let buf_high = buf[2]
echo "itail_1v71_ua = $&tail_low"
echo "itail_1v89_ua = $&tail_high"
echo "ibuf_1v71_ua = $&buf_low"
echo "ibuf_1v89_ua = $&buf_high"

* tail gated off, buffer still biased
alter Vtail_en dc = 0
op
let gated_tail = i(Vtail) * 1e9
let gated_core = i(Vcore) * 1e9
let gated_buf = i(Vbuf) * 1e6
let gated_power = (-i(Vdd) - i(Vcore)) * v(vdd) * 1e6
echo "gated_itail_na = $&gated_tail"
echo "gated_core_na = $&gated_core"
echo "gated_ibuf_ua = $&gated_buf"
echo "gated_power_uw = $&gated_power"

alter Ven dc = 0
op
let leak = -i(Vdd) * 1e9
let tail_off = i(Vtail) * 1e9
let buf_off = i(Vbuf) * 1e9
echo "off_supply_na = $&leak"
echo "off_itail_na = $&tail_off"
echo "off_ibuf_na = $&buf_off"
.endc
.end
