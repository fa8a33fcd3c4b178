bias: tail current noise with the oscillator's tail node held at its running level
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/xcp.spice
.options method=trap

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtail_en tail_en 0 {vdd}
Xbias en tail_en itail ibuf vdd 0 bias
XMbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1

* core with both tank nodes at vdd and the tail node held, as in the noise budget's tail run
Xcore vdd vdd itail vdd 0 xcp
Vhold xcore.tail 0 dc 1.1635
Hsense sense 0 Vhold 1
Rsense sense 0 1e12 noisy=0
Vin in 0 dc 0 ac 1
Rin in 0 1k noisy=0

.control
set num_threads=1
set numdgt=15
op
let tail_ma = -i(Vhold) * 1e3
echo "tail_ma = $&tail_ma"
noise v(sense) Vin dec 10 1k 100meg
setplot noise1
let at10k = onoise_spectrum[10] * 1e9
let at100k = onoise_spectrum[20] * 1e9
let at1m = onoise_spectrum[30] * 1e9
let at10m = onoise_spectrum[40] * 1e9
echo "tail_noise_10k_na = $&at10k"
echo "tail_noise_100k_na = $&at100k"
echo "tail_noise_1m_na = $&at1m"
echo "tail_noise_10m_na = $&at10m"

* per-device parts at 100 kHz and 1 MHz, for reading by hand
set filetype=ascii
noise v(sense) Vin dec 1 100k 100k 1
setplot noise3
write bias_noise_100k.raw
noise v(sense) Vin dec 1 1meg 1meg 1
setplot noise5
write bias_noise_1m.raw
.endc
.end
