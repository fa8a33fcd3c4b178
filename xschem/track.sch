v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=zero}
C {devices/ipin.sym} -400 -880 0 0 {name=p2 lab=code[5:0]}
C {devices/ipin.sym} -400 -860 0 0 {name=p3 lab=hold}
C {devices/opin.sym} -400 -840 0 0 {name=p4 lab=high}
C {devices/opin.sym} -400 -820 0 0 {name=p5 lab=low}
C {devices/opin.sym} -400 -800 0 0 {name=p6 lab=vtrk}
C {devices/iopin.sym} -400 -780 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -760 0 0 {name=p8 lab=vss}
T {Resistances in the texts are the kit model's at tt.
The symbols' R labels use another sheet resistance.} -200 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -500 0 0 {name=RL1 L=170.63 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l8 lab=vss}
T {38 units of 4.5 kohm: hon at 62/100 vdd
(1.116 V), as high as Kvco allows at ff} 120 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l9 lab=vdd}
N 0 -470 0 -400 {}
N 0 -400 0 -330 {}
N 0 -400 60 -400 {}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l10 lab=hon}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -300 0 0 {name=RL2 L=8.06 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l11 lab=vss}
T {2 units: hoff at 60/100 vdd,
36 mV of hysteresis for high} 120 -340 0 0 0.2 0.2 {}
N 0 -270 0 -200 {}
N 0 -200 0 -130 {}
N 0 -200 60 -200 {}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l12 lab=hoff}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=RL3 L=139.02 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l13 lab=vss}
T {31 units: loff at 29/100 vdd} 120 -140 0 0 0.2 0.2 {}
N 0 -70 0 0 {}
N 0 0 0 70 {}
N 0 0 60 0 {}
C {devices/lab_pin.sym} 60 0 0 1 {name=l14 lab=loff}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=RL4 L=8.06 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l15 lab=vss}
T {2 units: lon at 27/100 vdd (0.486 V),
36 mV of hysteresis for low; low enough
to hold the search's residual at ss} 120 60 0 0 0.2 0.2 {}
N 0 130 0 200 {}
N 0 200 0 270 {}
N 0 200 60 200 {}
C {devices/lab_pin.sym} 60 200 0 1 {name=l16 lab=lon}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=RL5 L=120.96 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l17 lab=vss}
T {27 units, 450 kohm in all: 4 uA} 120 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 1 {name=MB1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -530 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l20 lab=vdd}
T {bias diode, long for
matching with the sources} 640 -604 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 -300 0 0 {name=RB L=500.79 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 780 -270 0 0 {name=l22 lab=vss}
T {500 kohm: (vdd - Vsg) / R
sets about 1 uA} 500 -240 0 0 0.2 0.2 {}
N 780 -470 780 -420 {}
N 780 -420 780 -330 {}
N 820 -500 940 -500 {}
N 940 -500 1080 -500 {}
N 940 -500 940 -420 {}
N 940 -420 780 -420 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=MB2 W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l24 lab=vdd}
T {half the bias diode
into the NMOS diode} 1120 -604 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -260 0 1 {name=MB3 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1120 -260 0 0 {name=l26 lab=vss}
T {NMOS bias diode, long for
matching with the sources} 1200 -210 0 0 0.2 0.2 {}
N 1120 -470 1120 -360 {}
N 1120 -360 1120 -290 {}
N 1160 -260 1160 -360 {}
N 1160 -360 1120 -360 {}
N 1160 -360 1260 -360 {}
C {devices/lab_pin.sym} 1260 -360 0 1 {name=l27 lab=nbias}
N 940 -420 940 -360 {}
C {devices/lab_pin.sym} 940 -360 0 0 {name=l28 lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -500 0 1 {name=MH4 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -500 0 0 {name=MH5 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -240 0 0 {name=MH2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -240 0 1 {name=MH3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2130 -80 0 0 {name=MH1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -500 0 0 {name=MH6 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -240 0 0 {name=MH7 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -530 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2320 -530 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2320 -500 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 2620 -530 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2620 -500 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1980 -240 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2320 -240 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 2150 -80 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 2620 -240 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 2150 -50 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2620 -210 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 2110 -80 0 0 {name=l41 lab=nbias}
C {devices/lab_pin.sym} 2580 -240 0 0 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 1940 -240 0 0 {name=l43 lab=zero}
N 2020 -500 2150 -500 {}
N 2150 -500 2280 -500 {}
N 2150 -500 2150 -380 {}
N 2150 -380 1980 -380 {}
N 1980 -470 1980 -380 {}
N 1980 -380 1980 -270 {}
N 2320 -470 2320 -380 {}
N 2320 -380 2320 -270 {}
N 2320 -380 2500 -380 {}
N 2500 -380 2500 -500 {}
N 2500 -500 2580 -500 {}
N 1980 -210 1980 -160 {}
N 1980 -160 2150 -160 {}
N 2320 -210 2320 -160 {}
N 2320 -160 2150 -160 {}
N 2150 -160 2150 -110 {}
C {devices/lab_pin.sym} 2150 -110 0 1 {name=l44 lab=tailh}
N 2620 -470 2620 -380 {}
N 2620 -380 2620 -270 {}
T {mirror diode,
long for matching} 1920 -604 0 0 0.2 0.2 {}
T {mirror output,
matched to the diode} 2260 -604 0 0 0.2 0.2 {}
T {zero input: 4 um2 keeps
the offset near 3 mV
(sigma); zero sees
gates only} 1670 -360 0 0 0.2 0.2 {}
T {reference input,
matched} 2400 -320 0 0 0.2 0.2 {}
T {tail, matched to the
NMOS bias diode} 2200 -30 0 0 0.2 0.2 {}
T {gain stage, twice the mirror, so
it balances at the load current} 2560 -604 0 0 0.2 0.2 {}
T {gain stage load,
matched to the
NMOS bias diode} 2660 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -450 0 0 {name=MH8p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -310 0 0 {name=MH8n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2840 -450 2840 -380 {}
N 2840 -380 2840 -310 {}
N 2880 -420 2880 -380 {}
N 2880 -380 2880 -340 {}
C {devices/lab_pin.sym} 2880 -480 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2880 -280 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2880 -450 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2880 -310 0 1 {name=l48 lab=vss}
T {squaring inverter,
least width} 2820 -554 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -450 0 0 {name=MH9p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -310 0 0 {name=MH9n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3100 -450 3100 -380 {}
N 3100 -380 3100 -310 {}
N 3140 -420 3140 -380 {}
N 3140 -380 3140 -340 {}
C {devices/lab_pin.sym} 3140 -480 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 3140 -280 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 3140 -450 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 3140 -310 0 1 {name=l52 lab=vss}
T {least width} 3080 -532 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -450 0 0 {name=MH10p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3380 -310 0 0 {name=MH10n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3360 -450 3360 -380 {}
N 3360 -380 3360 -310 {}
N 3400 -420 3400 -380 {}
N 3400 -380 3400 -340 {}
C {devices/lab_pin.sym} 3400 -480 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 3400 -280 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 3400 -450 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 3400 -310 0 1 {name=l56 lab=vss}
T {output, drives a
synchroniser's D input} 3340 -554 0 0 0.2 0.2 {}
N 2620 -380 2840 -380 {}
N 2880 -380 3100 -380 {}
N 3140 -380 3250 -380 {}
N 3250 -380 3360 -380 {}
N 3400 -380 3500 -380 {}
C {devices/lab_pin.sym} 3500 -380 0 1 {name=l57 lab=high}
N 3250 -380 3250 -80 {}
C {devices/lab_pin.sym} 3250 -80 0 1 {name=l58 lab=highb}
C {sky130_fd_pr/pfet_01v8.sym} 2580 180 0 0 {name=MH11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2880 180 0 0 {name=MH12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2360 -240 2440 -240 {}
N 2440 -240 2440 80 {}
N 2440 80 2600 80 {}
N 2600 80 2900 80 {}
N 2600 80 2600 150 {}
N 2900 80 2900 150 {}
C {devices/lab_pin.sym} 2440 80 0 0 {name=l59 lab=refh}
C {devices/lab_pin.sym} 2560 180 0 0 {name=l60 lab=high}
C {devices/lab_pin.sym} 2860 180 0 0 {name=l61 lab=highb}
C {devices/lab_pin.sym} 2600 210 0 0 {name=l62 lab=hon}
C {devices/lab_pin.sym} 2900 210 0 0 {name=l63 lab=hoff}
C {devices/lab_pin.sym} 2600 180 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 2900 180 0 1 {name=l65 lab=vdd}
T {on while high is low} 2540 250 0 0 0.2 0.2 {}
T {on while high is high.
PMOS pass 1.1 V well;
least width, only a
gate behind them} 2840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2130 900 0 0 {name=ML1 W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1060 0 0 {name=ML2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1060 0 1 {name=ML3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1320 0 1 {name=ML4 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1320 0 0 {name=ML5 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1060 0 0 {name=ML7 W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1320 0 0 {name=ML6 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2150 870 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 2150 900 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2110 900 0 0 {name=l68 lab=pbias}
C {devices/lab_pin.sym} 2620 1030 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2620 1060 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2580 1060 0 0 {name=l71 lab=pbias}
C {devices/lab_pin.sym} 1980 1350 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1980 1320 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2320 1350 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2320 1320 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2620 1350 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2620 1320 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1940 1060 0 0 {name=l78 lab=zero}
C {devices/lab_pin.sym} 1980 1060 0 1 {name=l79 lab=taill}
C {devices/lab_pin.sym} 2320 1060 0 0 {name=l80 lab=taill}
N 2150 930 2150 980 {}
C {devices/lab_pin.sym} 2150 930 0 1 {name=l81 lab=taill}
N 1980 1030 1980 980 {}
N 1980 980 2150 980 {}
N 2320 1030 2320 980 {}
N 2320 980 2150 980 {}
N 2020 1320 2150 1320 {}
N 2150 1320 2280 1320 {}
N 2150 1320 2150 1200 {}
N 2150 1200 1980 1200 {}
N 1980 1090 1980 1200 {}
N 1980 1200 1980 1290 {}
N 2320 1090 2320 1200 {}
N 2320 1200 2320 1290 {}
N 2320 1200 2500 1200 {}
N 2500 1200 2500 1320 {}
N 2500 1320 2580 1320 {}
N 2620 1090 2620 1200 {}
N 2620 1200 2620 1290 {}
T {tail, half the
bias diode} 2130 796 0 0 0.2 0.2 {}
T {zero input: PMOS for an
edge near 0.5 V, 4 um2 for
about 3 mV of offset (sigma),
its well on the tail for
headroom} 1620 1100 0 0 0.2 0.2 {}
T {reference input,
matched} 2400 1100 0 0 0.2 0.2 {}
T {mirror diode,
long for matching} 1770 1370 0 0 0.2 0.2 {}
T {mirror output} 2340 1370 0 0 0.2 0.2 {}
T {gain stage load,
half the bias diode} 2600 956 0 0 0.2 0.2 {}
T {gain stage, twice
the mirror} 2660 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 1130 0 0 {name=ML8p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2860 1270 0 0 {name=ML8n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2840 1130 2840 1200 {}
N 2840 1200 2840 1270 {}
N 2880 1160 2880 1200 {}
N 2880 1200 2880 1240 {}
C {devices/lab_pin.sym} 2880 1100 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 2880 1300 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2880 1130 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 2880 1270 0 1 {name=l85 lab=vss}
T {squaring inverter,
least width} 2820 1026 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 1130 0 0 {name=ML9p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1270 0 0 {name=ML9n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3100 1130 3100 1200 {}
N 3100 1200 3100 1270 {}
N 3140 1160 3140 1200 {}
N 3140 1200 3140 1240 {}
C {devices/lab_pin.sym} 3140 1100 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 3140 1300 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3140 1130 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 3140 1270 0 1 {name=l89 lab=vss}
T {output, drives a
synchroniser's D input} 3080 1026 0 0 0.2 0.2 {}
N 2620 1200 2840 1200 {}
N 2880 1200 2990 1200 {}
N 2990 1200 3100 1200 {}
N 2990 1200 2990 1500 {}
C {devices/lab_pin.sym} 2990 1500 0 1 {name=l90 lab=lowb}
N 3140 1200 3240 1200 {}
C {devices/lab_pin.sym} 3240 1200 0 1 {name=l91 lab=low}
C {sky130_fd_pr/nfet_01v8.sym} 2580 620 0 0 {name=ML10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 620 0 0 {name=ML11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2360 1060 2440 1060 {}
N 2440 1060 2440 720 {}
N 2440 720 2600 720 {}
N 2600 720 2900 720 {}
N 2600 720 2600 650 {}
N 2900 720 2900 650 {}
C {devices/lab_pin.sym} 2440 720 0 0 {name=l92 lab=refl}
C {devices/lab_pin.sym} 2560 620 0 0 {name=l93 lab=lowb}
C {devices/lab_pin.sym} 2860 620 0 0 {name=l94 lab=low}
C {devices/lab_pin.sym} 2600 590 0 0 {name=l95 lab=lon}
C {devices/lab_pin.sym} 2900 590 0 0 {name=l96 lab=loff}
C {devices/lab_pin.sym} 2600 620 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 2900 620 0 1 {name=l98 lab=vss}
T {on while low is low} 2540 538 0 0 0.2 0.2 {}
T {on while low is high.
NMOS pass 0.5 V well;
least width} 2840 494 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1700 0 0 {name=MCP[5:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1840 0 0 {name=MCN[5:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 1700 80 1770 {}
N 80 1770 80 1840 {}
N 120 1730 120 1770 {}
N 120 1770 120 1810 {}
N 80 1770 20 1770 {}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l201 lab=code[5:0]}
N 120 1770 180 1770 {}
C {devices/lab_pin.sym} 180 1770 0 1 {name=l202 lab=codeb[5:0]}
C {devices/lab_pin.sym} 120 1670 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 120 1870 0 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} 120 1700 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 120 1840 0 1 {name=l206 lab=vss}
T {first inverter of each bit's buffer,
least width: the code moves at most
once in a tracking interval} -40 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1700 0 0 {name=MDP[5:0] W=15 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1840 0 0 {name=MDN[5:0] W=3 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 1700 380 1770 {}
N 380 1770 380 1840 {}
N 420 1730 420 1770 {}
N 420 1770 420 1810 {}
N 380 1770 320 1770 {}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l207 lab=codeb[5:0]}
N 420 1770 480 1770 {}
C {devices/lab_pin.sym} 480 1770 0 1 {name=l208 lab=drv[5:0]}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 420 1700 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 420 1840 0 1 {name=l212 lab=vss}
T {driver: 3 um NMOS, 15 um PMOS, L 0.18:
0.35 and 0.29 kohm at tt, under 0.5% of the
ladder's 2R. At ss they part by 0.17 kohm,
which moves a step by 0.02 LSB. At L 0.15 an
NMOS with no drain voltage sent the ff
operating point into gmin stepping} 340 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1950 0 0 {name=MT W=3 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1950 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 720 1950 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 720 1980 0 0 {name=l215 lab=vss}
N 720 1920 720 1880 {}
C {devices/lab_pin.sym} 720 1880 0 1 {name=l216 lab=term}
T {always on, the driver's NMOS:
the termination leg sees the
same Ron as a leg driven low} 760 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1700 0 0 {name=RLA[5:0] L=39.08 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1820 0 0 {name=RLB[5:0] L=39.08 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1100 1730 1100 1790 {}
C {devices/lab_pin.sym} 1100 1670 0 0 {name=l217 lab=drv[5:0]}
C {devices/lab_pin.sym} 1100 1760 0 1 {name=l218 lab=leg[5:0]}
C {devices/lab_pin.sym} 1100 1850 0 0 {name=l219 lab=dac,r[4:0]}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l220 lab=vss}
C {devices/lab_pin.sym} 1080 1820 0 0 {name=l221 lab=vss}
T {2R legs: two units of 39.08 um, 0.15 um
shorter than the series unit so that the driver's
0.3 kohm makes the leg 2R at tt} 1160 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1700 0 0 {name=RT1 L=39.08 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1820 0 0 {name=RT2 L=39.08 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1500 1730 1500 1790 {}
C {devices/lab_pin.sym} 1500 1670 0 0 {name=l222 lab=term}
C {devices/lab_pin.sym} 1500 1760 0 1 {name=l223 lab=legt}
C {devices/lab_pin.sym} 1500 1850 0 0 {name=l224 lab=r[0]}
C {devices/lab_pin.sym} 1480 1700 0 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} 1480 1820 0 0 {name=l226 lab=vss}
T {termination leg, 2R to vss} 1560 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1760 0 0 {name=RS[4:0] L=39.23 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1730 0 0 {name=l227 lab=dac,r[4:1]}
C {devices/lab_pin.sym} 1800 1790 0 0 {name=l228 lab=r[4:0]}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l229 lab=vss}
T {series units R, 39.23 um: 40 kohm at tt.
R sets both the hold's settling (R C) and
the power (vdd^2/4R at mid-code)} 1860 1720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 1940 0 1 {name=l230 lab=dac}
C {devices/capa.sym} 2100 2000 0 0 {name=C1 m=1 value=10f footprint=1206 device="wire load"}
N 2100 1940 2100 1970 {}
C {devices/lab_pin.sym} 2100 2030 0 0 {name=l231 lab=vss}
T {route to the filter} 2140 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1700 0 0 {name=RF[13:0] L=1004.1 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1670 0 0 {name=l232 lab=dac,f[12:0]}
C {devices/lab_pin.sym} 2500 1730 0 0 {name=l233 lab=f[12:0],vtrk}
C {devices/lab_pin.sym} 2480 1700 0 0 {name=l234 lab=vss}
T {14 x 1 Mohm: with the ladder's R and the caps
at least 150 us at ff, where res_high_po and
the MIM are lowest, even without the
tracking section's 1.4 pF} 2560 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1760 0 0 {name=CF[3:0] model=cap_mim_m3_1 W=41.68 L=41.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1730 0 0 {name=l235 lab=vtrk}
C {devices/lab_pin.sym} 3000 1790 0 0 {name=l236 lab=vss}
T {4 x 3.5 pF: small enough that R C
settles a hold in 5 us at ss, large
enough that the section's 2.4 nA of
leakage at 125 C moves vtrk no more
than 1.5 LSB} 3060 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2100 0 0 {name=MSN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 2100 0 0 {name=l237 lab=hold}
C {devices/lab_pin.sym} 2520 2100 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 2520 2070 0 0 {name=l239 lab=dac}
C {devices/lab_pin.sym} 2520 2130 0 0 {name=l240 lab=vtrk}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2100 0 0 {name=MSP W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2100 0 0 {name=l241 lab=holdb}
C {devices/lab_pin.sym} 2820 2100 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 2820 2070 0 0 {name=l243 lab=dac}
C {devices/lab_pin.sym} 2820 2130 0 0 {name=l244 lab=vtrk}
T {hold switch across the filter's resistor, wide
enough that the ladder's R and the caps set
the hold's settling. Its junctions leak about
64 pA into vtrk at ss (1 mV through the filter);
off, it leaves the filter's 16 Mohm whole at 125 C} 2440 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2030 0 0 {name=MHP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2170 0 0 {name=MHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3180 2030 3180 2100 {}
N 3180 2100 3180 2170 {}
N 3220 2060 3220 2100 {}
N 3220 2100 3220 2140 {}
N 3180 2100 3120 2100 {}
C {devices/lab_pin.sym} 3120 2100 0 0 {name=l245 lab=hold}
N 3220 2100 3280 2100 {}
C {devices/lab_pin.sym} 3280 2100 0 1 {name=l246 lab=holdb}
C {devices/lab_pin.sym} 3220 2000 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 3220 2200 0 0 {name=l248 lab=vss}
C {devices/lab_pin.sym} 3220 2030 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 3220 2170 0 1 {name=l250 lab=vss}
T {hold inverter, least width} 3280 2000 0 0 0.2 0.2 {}
