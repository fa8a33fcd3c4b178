v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=vtune}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=tail_en}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=vtok}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=169.55 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vhi}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {34 units: vhi at 38/72 vdd (0.95 V), 0.1 V over the preset} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R2 L=39.15 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l4 lab=vhi}
C {devices/lab_pin.sym} 400 30 0 0 {name=l5 lab=vlo}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
T {8 units: vlo at 30/72 vdd (0.75 V), 0.1 V under the preset} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=R3 L=54.2 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l7 lab=vlo}
C {devices/lab_pin.sym} 800 30 0 0 {name=l8 lab=von}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=vss}
T {11 units: von at 19/72 vdd (0.475 V), 0.4 V or more at ss under mismatch} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R4 L=44.17 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l10 lab=von}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l11 lab=voff}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=vss}
T {9 units: voff at 10/72 vdd (0.25 V), under the 0.35 V clamp of vc1 under mismatch} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R5 L=49.18 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l13 lab=voff}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l14 lab=rbot}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 lab=vss}
T {10 units of 5 kohm, 5 uA in the string} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l16 lab=rbot}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l19 lab=vss}
T {about 200 ohm on, 0.1% of the bottom segment} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l23 lab=vdd}
T {bias diode, about 1 uA, long for matching with the sources} 2460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 0 0 0 {name=R6 L=500.54 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l24 lab=pbias}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l25 lab=bbot}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l26 lab=vss}
T {500 kohm: (vdd - Vsg) / R sets about 1 uA} 2860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=bbot}
C {devices/lab_pin.sym} -20 300 0 0 {name=l28 lab=en}
C {devices/lab_pin.sym} 20 330 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l30 lab=vss}
T {bias switch, least width} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l32 lab=en}
C {devices/lab_pin.sym} 420 330 0 0 {name=l33 lab=pbias}
C {devices/lab_pin.sym} 420 300 0 0 {name=l34 lab=vdd}
T {holds the current sources off while en is low} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l36 lab=en}
C {devices/lab_pin.sym} 820 330 0 0 {name=l37 lab=enb}
C {devices/lab_pin.sym} 820 300 0 0 {name=l38 lab=vdd}
T {least width} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l39 lab=enb}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l40 lab=en}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l42 lab=vss}
T {least width} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M7 W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l44 lab=pbias}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l45 lab=nbias}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l46 lab=vdd}
T {half the bias diode into the NMOS bias diode} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M8 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l47 lab=nbias}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l48 lab=nbias}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l50 lab=vss}
T {NMOS bias diode, long for matching with the sources} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l51 lab=nbias}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l52 lab=enb}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l54 lab=vss}
T {holds the NMOS sources off while en is low} 2460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=M10 W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l56 lab=pbias}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l57 lab=tailt}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l58 lab=vdd}
T {tail source, half the bias diode} 2860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M11 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l59 lab=tailt}
C {devices/lab_pin.sym} -20 600 0 0 {name=l60 lab=vtune}
C {devices/lab_pin.sym} 20 630 0 0 {name=l61 lab=at}
C {devices/lab_pin.sym} 20 600 0 0 {name=l62 lab=vdd}
T {vtune input: 0.5 um2 keeps the offset near 10 mV (sigma) at a few fF} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M12 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l63 lab=tailt}
C {devices/lab_pin.sym} 380 600 0 0 {name=l64 lab=vreft}
C {devices/lab_pin.sym} 420 630 0 0 {name=l65 lab=xt}
C {devices/lab_pin.sym} 420 600 0 0 {name=l66 lab=vdd}
T {reference input, matched to the vtune input} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M13 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l67 lab=at}
C {devices/lab_pin.sym} 780 600 0 0 {name=l68 lab=at}
C {devices/lab_pin.sym} 820 630 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l70 lab=vss}
T {mirror diode, long for matching} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M14 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l71 lab=xt}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l72 lab=at}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l74 lab=vss}
T {mirror output, matched to the diode} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M15 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l75 lab=yt}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l76 lab=xt}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l78 lab=vss}
T {gain stage, twice the mirror, so it balances at the load current} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M16 W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l80 lab=pbias}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l81 lab=yt}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l82 lab=vdd}
T {gain stage load, half the bias diode} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l84 lab=en}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l85 lab=yt}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l86 lab=vdd}
T {holds yt high (tail off) while en is low} 2460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l87 lab=xt}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l88 lab=enb}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l90 lab=vss}
T {holds the gain stage off while en is low} 2860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l92 lab=yt}
C {devices/lab_pin.sym} 20 930 0 0 {name=l93 lab=ct}
C {devices/lab_pin.sym} 20 900 0 0 {name=l94 lab=vdd}
T {squaring inverter, least width} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l95 lab=ct}
C {devices/lab_pin.sym} 380 900 0 0 {name=l96 lab=yt}
C {devices/lab_pin.sym} 420 930 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l98 lab=vss}
T {squaring inverter, least width} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M21 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l99 lab=taill}
C {devices/lab_pin.sym} 780 900 0 0 {name=l100 lab=nbias}
C {devices/lab_pin.sym} 820 930 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l102 lab=vss}
T {low edge: tail source, matched to the NMOS bias diode} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M22 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l103 lab=al}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l104 lab=vtune}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l105 lab=taill}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l106 lab=vss}
T {vtune input: 0.5 um2 keeps the offset near 10 mV (sigma) at a few fF} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M23 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l107 lab=xl}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l108 lab=vlo}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l109 lab=taill}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l110 lab=vss}
T {reference input, matched to the vtune input} 1660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=M24 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l112 lab=al}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l113 lab=al}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l114 lab=vdd}
T {mirror diode, long for matching} 2060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=M25 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l116 lab=al}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l117 lab=xl}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l118 lab=vdd}
T {mirror output, matched to the diode} 2460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=M26 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l120 lab=xl}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l121 lab=yl}
C {devices/lab_pin.sym} 2820 900 0 0 {name=l122 lab=vdd}
T {gain stage, twice the mirror, so it balances at the load current} 2860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M27 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l123 lab=yl}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l124 lab=nbias}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l126 lab=vss}
T {gain stage load, matched to the NMOS bias diode} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l128 lab=yl}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l129 lab=cl}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l130 lab=vdd}
T {squaring inverter, least width} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l132 lab=en}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l133 lab=yl}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l134 lab=vdd}
T {holds yl high (cl low) while en is low} 860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l135 lab=cl}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l136 lab=yl}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l138 lab=vss}
T {squaring inverter, least width} 1260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M31 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l139 lab=tailh}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l140 lab=nbias}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l142 lab=vss}
T {high edge: tail source, matched to the NMOS bias diode} 1660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M32 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l143 lab=ah}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l144 lab=vtune}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l145 lab=tailh}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l146 lab=vss}
T {vtune input: 0.5 um2 keeps the offset near 10 mV (sigma) at a few fF} 2060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M33 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l147 lab=xh}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l148 lab=vhi}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l149 lab=tailh}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l150 lab=vss}
T {reference input, matched to the vtune input} 2460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=M34 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l152 lab=ah}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l153 lab=ah}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l154 lab=vdd}
T {mirror diode, long for matching} 2860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M35 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l156 lab=ah}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l157 lab=xh}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l158 lab=vdd}
T {mirror output, matched to the diode} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=M36 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l160 lab=xh}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l161 lab=yh}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l162 lab=vdd}
T {gain stage, twice the mirror, so it balances at the load current} 460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=M37 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l163 lab=yh}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l164 lab=nbias}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l166 lab=vss}
T {gain stage load, matched to the NMOS bias diode} 860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l168 lab=yh}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l169 lab=ch}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l170 lab=vdd}
T {squaring inverter, least width} 1260 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l171 lab=ch}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l172 lab=yh}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l174 lab=vss}
T {squaring inverter, least width} 1660 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l175 lab=yh}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l176 lab=enb}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l178 lab=vss}
T {holds yh low (ch high) while en is low} 2060 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l180 lab=en}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l181 lab=xh}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l182 lab=vdd}
T {holds the gain stage off while en is low} 2460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=l183 lab=vreft}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l184 lab=tail_enb}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=l185 lab=von}
C {devices/lab_pin.sym} 2820 1500 0 0 {name=l186 lab=vss}
T {tail off: compare with von} 2860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l187 lab=vreft}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l188 lab=tail_en}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l189 lab=voff}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l190 lab=vss}
T {tail on: compare with voff, 0.225 V of hysteresis} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l192 lab=en}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l193 lab=tail_enb}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l194 lab=vdd}
T {nand, least width} 460 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l196 lab=ct}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l197 lab=tail_enb}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l198 lab=vdd}
T {nand, least width} 860 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l199 lab=tail_enb}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l200 lab=ct}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l201 lab=nt}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l202 lab=vss}
T {nand, least width} 1260 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l203 lab=nt}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l204 lab=en}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l206 lab=vss}
T {nand, least width} 1660 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=M48 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l208 lab=tail_enb}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l209 lab=tail_en}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l210 lab=vdd}
T {output, drives the bias cell's switch inverter} 2060 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=M49 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 0 {name=l211 lab=tail_en}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l212 lab=tail_enb}
C {devices/lab_pin.sym} 2420 1830 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 2420 1800 0 0 {name=l214 lab=vss}
T {output} 2460 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1800 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l216 lab=ch}
C {devices/lab_pin.sym} 2820 1830 0 0 {name=l217 lab=chb}
C {devices/lab_pin.sym} 2820 1800 0 0 {name=l218 lab=vdd}
T {least width} 2860 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l219 lab=chb}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l220 lab=ch}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l221 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l222 lab=vss}
T {least width} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l224 lab=en}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l225 lab=okb}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l226 lab=vdd}
T {nand, least width} 460 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l228 lab=cl}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l229 lab=okb}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l230 lab=vdd}
T {nand, least width} 860 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l232 lab=chb}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l233 lab=okb}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l234 lab=vdd}
T {nand, least width} 1260 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l235 lab=okb}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l236 lab=cl}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l237 lab=n1}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=l238 lab=vss}
T {nand, least width} 1660 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l239 lab=n1}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l240 lab=chb}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l241 lab=n2}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l242 lab=vss}
T {nand, least width} 2060 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2100 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2070 0 0 {name=l243 lab=n2}
C {devices/lab_pin.sym} 2380 2100 0 0 {name=l244 lab=en}
C {devices/lab_pin.sym} 2420 2130 0 0 {name=l245 lab=vss}
C {devices/lab_pin.sym} 2420 2100 0 0 {name=l246 lab=vss}
T {nand, least width} 2460 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2100 0 0 {name=M58 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2070 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 2780 2100 0 0 {name=l248 lab=okb}
C {devices/lab_pin.sym} 2820 2130 0 0 {name=l249 lab=vtok}
C {devices/lab_pin.sym} 2820 2100 0 0 {name=l250 lab=vdd}
T {output, drives a flip-flop's D input} 2860 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M59 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l251 lab=vtok}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l252 lab=okb}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l253 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l254 lab=vss}
T {output} 60 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2400 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l255 lab=vtune}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l256 lab=vss}
T {wire load} 460 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2400 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l257 lab=pbias}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l258 lab=vss}
T {wire load} 860 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2400 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l259 lab=nbias}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l260 lab=vss}
T {wire load} 1260 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2400 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l261 lab=vreft}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l262 lab=vss}
T {wire load} 1660 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2400 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 2370 0 0 {name=l263 lab=yt}
C {devices/lab_pin.sym} 2000 2430 0 0 {name=l264 lab=vss}
T {wire load} 2060 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 2400 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 2370 0 0 {name=l265 lab=yl}
C {devices/lab_pin.sym} 2400 2430 0 0 {name=l266 lab=vss}
T {wire load} 2460 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 2400 0 0 {name=C7 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2800 2370 0 0 {name=l267 lab=yh}
C {devices/lab_pin.sym} 2800 2430 0 0 {name=l268 lab=vss}
T {wire load} 2860 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2700 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l269 lab=tail_en}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l270 lab=vss}
T {wire load} 60 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2700 0 0 {name=C9 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 2670 0 0 {name=l271 lab=vtok}
C {devices/lab_pin.sym} 400 2730 0 0 {name=l272 lab=vss}
T {wire load} 460 2640 0 0 0.2 0.2 {}
