v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=zero}
C {devices/ipin.sym} -400 -880 0 0 {name=p2 lab=code[5:0]}
C {devices/opin.sym} -400 -860 0 0 {name=p3 lab=high}
C {devices/opin.sym} -400 -840 0 0 {name=p4 lab=low}
C {devices/opin.sym} -400 -820 0 0 {name=p5 lab=vtrk}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -780 0 0 {name=p7 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MCP[5:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 840 0 0 {name=MCN[5:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 700 80 770 {}
N 80 770 80 840 {}
N 120 730 120 770 {}
N 120 770 120 810 {}
N 80 770 20 770 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l99 lab=code[5:0]}
N 120 770 180 770 {}
C {devices/lab_pin.sym} 180 770 0 1 {name=l100 lab=codeb[5:0]}
C {devices/lab_pin.sym} 120 670 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 120 870 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 120 700 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 120 840 0 1 {name=l104 lab=vss}
T {codeb for the switch tree, least width:
the code moves at most once in a
tracking interval} 240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1200 0 0 {name=RD[63:0] L=1.54 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1170 0 0 {name=l105 lab=vdd,t[63:1]}
C {devices/lab_pin.sym} 100 1230 0 0 {name=l106 lab=t[63:1],vss}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l107 lab=vss}
T {64 units of 2.5 kohm from vss to vdd,
tap t[k] at k/64 vdd: 160 kohm, 11 uA,
and at most 40 kohm seen from a tap} 160 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=ME0N[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 2000 0 1 {name=ME0P[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 1970 860 1970 {}
N 860 1970 900 1970 {}
N 820 2030 860 2030 {}
N 860 2030 900 2030 {}
N 860 1970 860 1940 {}
N 860 2030 860 2060 {}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l108 lab=codeb[0]}
C {devices/lab_pin.sym} 940 2000 0 1 {name=l109 lab=code[0]}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 900 2000 0 0 {name=l111 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2260 0 0 {name=MO0N[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 2260 0 1 {name=MO0P[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 2230 860 2230 {}
N 860 2230 900 2230 {}
N 820 2290 860 2290 {}
N 860 2290 900 2290 {}
N 860 2230 860 2200 {}
N 860 2290 860 2320 {}
C {devices/lab_pin.sym} 780 2260 0 0 {name=l112 lab=code[0]}
C {devices/lab_pin.sym} 940 2260 0 1 {name=l113 lab=codeb[0]}
C {devices/lab_pin.sym} 820 2260 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 900 2260 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 860 1940 0 0 {name=l116 lab=t[62:2:2],vss}
C {devices/lab_pin.sym} 860 2200 0 0 {name=l117 lab=t[63:1:2]}
C {devices/lab_pin.sym} 860 2060 0 0 {name=l118 lab=a1[31:0]}
C {devices/lab_pin.sym} 860 2320 0 0 {name=l119 lab=a1[31:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2000 0 0 {name=ME1N[15:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2000 0 1 {name=ME1P[15:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1180 1970 1220 1970 {}
N 1220 1970 1260 1970 {}
N 1180 2030 1220 2030 {}
N 1220 2030 1260 2030 {}
N 1220 1970 1220 1940 {}
N 1220 2030 1220 2060 {}
C {devices/lab_pin.sym} 1140 2000 0 0 {name=l120 lab=codeb[1]}
C {devices/lab_pin.sym} 1300 2000 0 1 {name=l121 lab=code[1]}
C {devices/lab_pin.sym} 1180 2000 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1260 2000 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2260 0 0 {name=MO1N[15:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2260 0 1 {name=MO1P[15:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1180 2230 1220 2230 {}
N 1220 2230 1260 2230 {}
N 1180 2290 1220 2290 {}
N 1220 2290 1260 2290 {}
N 1220 2230 1220 2200 {}
N 1220 2290 1220 2320 {}
C {devices/lab_pin.sym} 1140 2260 0 0 {name=l124 lab=code[1]}
C {devices/lab_pin.sym} 1300 2260 0 1 {name=l125 lab=codeb[1]}
C {devices/lab_pin.sym} 1180 2260 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1260 2260 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1220 1940 0 0 {name=l128 lab=a1[30:0:2]}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l129 lab=a1[31:1:2]}
C {devices/lab_pin.sym} 1220 2060 0 0 {name=l130 lab=a2[15:0]}
C {devices/lab_pin.sym} 1220 2320 0 0 {name=l131 lab=a2[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2000 0 0 {name=ME2N[7:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2000 0 1 {name=ME2P[7:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1540 1970 1580 1970 {}
N 1580 1970 1620 1970 {}
N 1540 2030 1580 2030 {}
N 1580 2030 1620 2030 {}
N 1580 1970 1580 1940 {}
N 1580 2030 1580 2060 {}
C {devices/lab_pin.sym} 1500 2000 0 0 {name=l132 lab=codeb[2]}
C {devices/lab_pin.sym} 1660 2000 0 1 {name=l133 lab=code[2]}
C {devices/lab_pin.sym} 1540 2000 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1620 2000 0 0 {name=l135 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2260 0 0 {name=MO2N[7:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2260 0 1 {name=MO2P[7:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1540 2230 1580 2230 {}
N 1580 2230 1620 2230 {}
N 1540 2290 1580 2290 {}
N 1580 2290 1620 2290 {}
N 1580 2230 1580 2200 {}
N 1580 2290 1580 2320 {}
C {devices/lab_pin.sym} 1500 2260 0 0 {name=l136 lab=code[2]}
C {devices/lab_pin.sym} 1660 2260 0 1 {name=l137 lab=codeb[2]}
C {devices/lab_pin.sym} 1540 2260 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1620 2260 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1580 1940 0 0 {name=l140 lab=a2[14:0:2]}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l141 lab=a2[15:1:2]}
C {devices/lab_pin.sym} 1580 2060 0 0 {name=l142 lab=a3[7:0]}
C {devices/lab_pin.sym} 1580 2320 0 0 {name=l143 lab=a3[7:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2000 0 0 {name=ME3N[3:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 1 {name=ME3P[3:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1900 1970 1940 1970 {}
N 1940 1970 1980 1970 {}
N 1900 2030 1940 2030 {}
N 1940 2030 1980 2030 {}
N 1940 1970 1940 1940 {}
N 1940 2030 1940 2060 {}
C {devices/lab_pin.sym} 1860 2000 0 0 {name=l144 lab=codeb[3]}
C {devices/lab_pin.sym} 2020 2000 0 1 {name=l145 lab=code[3]}
C {devices/lab_pin.sym} 1900 2000 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l147 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2260 0 0 {name=MO3N[3:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2260 0 1 {name=MO3P[3:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1900 2230 1940 2230 {}
N 1940 2230 1980 2230 {}
N 1900 2290 1940 2290 {}
N 1940 2290 1980 2290 {}
N 1940 2230 1940 2200 {}
N 1940 2290 1940 2320 {}
C {devices/lab_pin.sym} 1860 2260 0 0 {name=l148 lab=code[3]}
C {devices/lab_pin.sym} 2020 2260 0 1 {name=l149 lab=codeb[3]}
C {devices/lab_pin.sym} 1900 2260 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1980 2260 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1940 1940 0 0 {name=l152 lab=a3[6:0:2]}
C {devices/lab_pin.sym} 1940 2200 0 0 {name=l153 lab=a3[7:1:2]}
C {devices/lab_pin.sym} 1940 2060 0 0 {name=l154 lab=a4[3:0]}
C {devices/lab_pin.sym} 1940 2320 0 0 {name=l155 lab=a4[3:0]}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2000 0 0 {name=ME4N[1:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2360 2000 0 1 {name=ME4P[1:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2260 1970 2300 1970 {}
N 2300 1970 2340 1970 {}
N 2260 2030 2300 2030 {}
N 2300 2030 2340 2030 {}
N 2300 1970 2300 1940 {}
N 2300 2030 2300 2060 {}
C {devices/lab_pin.sym} 2220 2000 0 0 {name=l156 lab=codeb[4]}
C {devices/lab_pin.sym} 2380 2000 0 1 {name=l157 lab=code[4]}
C {devices/lab_pin.sym} 2260 2000 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 2340 2000 0 0 {name=l159 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2260 0 0 {name=MO4N[1:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2360 2260 0 1 {name=MO4P[1:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2260 2230 2300 2230 {}
N 2300 2230 2340 2230 {}
N 2260 2290 2300 2290 {}
N 2300 2290 2340 2290 {}
N 2300 2230 2300 2200 {}
N 2300 2290 2300 2320 {}
C {devices/lab_pin.sym} 2220 2260 0 0 {name=l160 lab=code[4]}
C {devices/lab_pin.sym} 2380 2260 0 1 {name=l161 lab=codeb[4]}
C {devices/lab_pin.sym} 2260 2260 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 2340 2260 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 2300 1940 0 0 {name=l164 lab=a4[2:0:2]}
C {devices/lab_pin.sym} 2300 2200 0 0 {name=l165 lab=a4[3:1:2]}
C {devices/lab_pin.sym} 2300 2060 0 0 {name=l166 lab=a5[1:0]}
C {devices/lab_pin.sym} 2300 2320 0 0 {name=l167 lab=a5[1:0]}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2000 0 0 {name=ME5N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2720 2000 0 1 {name=ME5P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2620 1970 2660 1970 {}
N 2660 1970 2700 1970 {}
N 2620 2030 2660 2030 {}
N 2660 2030 2700 2030 {}
N 2660 1970 2660 1940 {}
N 2660 2030 2660 2060 {}
C {devices/lab_pin.sym} 2580 2000 0 0 {name=l168 lab=codeb[5]}
C {devices/lab_pin.sym} 2740 2000 0 1 {name=l169 lab=code[5]}
C {devices/lab_pin.sym} 2620 2000 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 2700 2000 0 0 {name=l171 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2260 0 0 {name=MO5N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2720 2260 0 1 {name=MO5P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2620 2230 2660 2230 {}
N 2660 2230 2700 2230 {}
N 2620 2290 2660 2290 {}
N 2660 2290 2700 2290 {}
N 2660 2230 2660 2200 {}
N 2660 2290 2660 2320 {}
C {devices/lab_pin.sym} 2580 2260 0 0 {name=l172 lab=code[5]}
C {devices/lab_pin.sym} 2740 2260 0 1 {name=l173 lab=codeb[5]}
C {devices/lab_pin.sym} 2620 2260 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2700 2260 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 2660 1940 0 0 {name=l176 lab=a5[0]}
C {devices/lab_pin.sym} 2660 2200 0 0 {name=l177 lab=a5[1]}
N 2660 2060 2840 2060 {}
N 2840 2060 2840 2190 {}
N 2660 2320 2660 2350 {}
N 2660 2350 2840 2350 {}
N 2840 2350 2840 2190 {}
N 2840 2190 3000 2190 {}
C {devices/lab_pin.sym} 3000 2190 0 1 {name=l178 lab=dac}
T {transmission gates of 1 um: six in series stay near 60 kohm at mid-supply,
a few percent of the filter's 1 Mohm. Level j picks on code[j]. Glitches as the code moves die in the filter} 740 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 2300 0 0 {name=RF1 L=249.91 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3180 2300 0 0 {name=l179 lab=vss}
N 3000 2190 3200 2190 {}
N 3200 2190 3200 2270 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 2420 0 0 {name=RF2 L=249.91 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3180 2420 0 0 {name=l180 lab=vss}
N 3200 2330 3200 2390 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 2540 0 0 {name=RF3 L=249.91 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3180 2540 0 0 {name=l181 lab=vss}
N 3200 2450 3200 2510 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 2660 0 0 {name=RF4 L=249.91 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3180 2660 0 0 {name=l182 lab=vss}
N 3200 2570 3200 2630 {}
T {4 x 250 kohm in series: 1 Mohm} 3260 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 2760 0 0 {name=CF[15:0] model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
N 3200 2690 3200 2700 {}
N 3200 2700 3400 2700 {}
N 3400 2700 3400 2730 {}
N 3400 2700 3520 2700 {}
C {devices/lab_pin.sym} 3520 2700 0 1 {name=l183 lab=vtrk}
C {devices/lab_pin.sym} 3400 2790 0 0 {name=l184 lab=vss}
T {16 x 1.25 pF: 20 pF, 20 us with RF,
so a code step reaches vtrk slowly;
vtrk is always held by the string} 3460 2740 0 0 0.2 0.2 {}
