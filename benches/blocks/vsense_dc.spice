vsense: supply current, outputs, vtune loading and shutdown
.include $ROOT/build/xschem/vsense.spice
.options method=trap

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtune vtune 0 dc 0.85 ac 1
Xsense vtune en tail_en vtok vdd 0 vsense

* flip-flop D input on vtok, the bias cell's switch inverter on tail_en
Xflop 0 vtok vdd 0 0 vdd vdd flop sky130_fd_sc_hd__dfrtp_1
XMload_p tail_enb tail_en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XMload_n tail_enb tail_en 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15

.control
set num_threads=1
set numdgt=15
* The kit models carry no gate current, so the leak figure shows only that vtune has no DC path.
op
let supply = -i(Vdd) * 1e6
let leak = abs(i(Vtune)) * 1e12
let tail = v(tail_en)
let ok = v(vtok)
echo "supply_ua = $&supply"
echo "vtune_leak_pa = $&leak"
echo "tail_en_v = $&tail"
echo "vtok_v = $&ok"

* vtune loading below, at and above each threshold
alter Vtune dc = 0.25
ac lin 1 1meg 1meg
let cin = abs(imag(i(Vtune))) / (2 * pi * 1e6) * 1e15
echo "vtune_load_0v25_ff = $&cin"
alter Vtune dc = 0.475
ac lin 1 1meg 1meg
let cin = abs(imag(i(Vtune))) / (2 * pi * 1e6) * 1e15
echo "vtune_load_0v475_ff = $&cin"
alter Vtune dc = 0.75
ac lin 1 1meg 1meg
let cin = abs(imag(i(Vtune))) / (2 * pi * 1e6) * 1e15
echo "vtune_load_0v75_ff = $&cin"
alter Vtune dc = 0.85
ac lin 1 1meg 1meg
let cin = abs(imag(i(Vtune))) / (2 * pi * 1e6) * 1e15
echo "vtune_load_0v85_ff = $&cin"
alter Vtune dc = 0.95
ac lin 1 1meg 1meg
let cin = abs(imag(i(Vtune))) / (2 * pi * 1e6) * 1e15
echo "vtune_load_0v95_ff = $&cin"
alter Vtune dc = 1.2
ac lin 1 1meg 1meg
let cin = abs(imag(i(Vtune))) / (2 * pi * 1e6) * 1e15
echo "vtune_load_1v2_ff = $&cin"

alter Vtune dc = 0.85
alter Ven dc = 0
op
let off = -i(Vdd) * 1e9
let tail_off = v(tail_en)
let ok_off = v(vtok)
echo "off_supply_na = $&off"
echo "off_tail_en_v = $&tail_off"
echo "off_vtok_v = $&ok_off"
.endc
.end
