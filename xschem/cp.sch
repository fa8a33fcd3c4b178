v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=preset}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=vc1}
C {devices/iopin.sym} -400 -170 0 0 {name=p11 lab=zero}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=ibuf}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibuf}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibuf}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode for the 20 uA from the bias cell} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=ibuf}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
T {10 uA into the PMOS bias diode} 290 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -250 0 0 {name=M3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -220 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 230 -250 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 270 -280 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 270 -250 0 0 {name=l12 lab=vdd}
T {PMOS bias diode} 290 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M4 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l13 lab=ntail}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 lab=ibuf}
C {devices/lab_pin.sym} 520 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l16 lab=vss}
T {10 uA tail, NMOS half of the buffer} 540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=M5 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l17 lab=ptail}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l20 lab=vdd}
T {10 uA tail, PMOS half of the buffer} 540 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M6 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l21 lab=rtail}
C {devices/lab_pin.sym} 730 0 0 0 {name=l22 lab=ibuf}
C {devices/lab_pin.sym} 770 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 770 0 0 0 {name=l24 lab=vss}
T {5 uA tail of the reference amplifier} 790 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 -250 0 0 {name=R1 model=res_high_po_0p69 L=200.6 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -280 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1000 -220 0 0 {name=l26 lab=vfrac}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l27 lab=vss}
T {95 k, top of the 0.47 vdd divider} 1030 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 50 0 0 {name=R2 model=res_high_po_0p69 L=105.0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 20 0 0 {name=l28 lab=vfrac}
C {devices/lab_pin.sym} 1000 80 0 0 {name=l29 lab=vcl}
C {devices/lab_pin.sym} 980 50 0 0 {name=l30 lab=vss}
T {50 k, middle of the divider} 1030 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 50 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 20 0 0 {name=l31 lab=vfrac}
C {devices/lab_pin.sym} 1150 80 0 0 {name=l32 lab=vss}
T {0.8 pF, filters divider noise} 1180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M7 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l33 lab=ra}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 lab=vr}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l35 lab=rtail}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l36 lab=vss}
T {input pair, low VT for headroom} 1440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 0 0 0 {name=M8 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1670 -30 0 0 {name=l37 lab=pg}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l38 lab=vfrac}
C {devices/lab_pin.sym} 1670 30 0 0 {name=l39 lab=rtail}
C {devices/lab_pin.sym} 1670 0 0 0 {name=l40 lab=vss}
T {input pair, low VT for headroom} 1690 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -250 0 0 {name=M9 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l41 lab=ra}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l42 lab=ra}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l44 lab=vdd}
T {mirror load, low VT for headroom} 1440 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 -250 0 0 {name=M10 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1670 -220 0 0 {name=l45 lab=pg}
C {devices/lab_pin.sym} 1630 -250 0 0 {name=l46 lab=ra}
C {devices/lab_pin.sym} 1670 -280 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1670 -250 0 0 {name=l48 lab=vdd}
T {mirror load, low VT for headroom} 1690 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -250 0 0 {name=M11 W=80 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -220 0 0 {name=l49 lab=vr}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l50 lab=pg}
C {devices/lab_pin.sym} 1920 -280 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1920 -250 0 0 {name=l52 lab=vdd}
T {reference unit, 25 uA, same as every pump source unit} 1940 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 50 0 0 {name=R3 model=res_high_po_0p69 L=71.0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 20 0 0 {name=l53 lab=vr}
C {devices/lab_pin.sym} 1900 80 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1880 50 0 0 {name=l55 lab=vss}
T {34 k sets 25 uA at 0.47 vdd} 1930 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 -250 0 0 {name=M12 W=80 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2170 -220 0 0 {name=l56 lab=rp}
C {devices/lab_pin.sym} 2130 -250 0 0 {name=l57 lab=pg}
C {devices/lab_pin.sym} 2170 -280 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2170 -250 0 0 {name=l59 lab=vdd}
T {replica up unit} 2190 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -50 0 0 {name=M45 W=1.25 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 -20 0 0 {name=l60 lab=rep}
C {devices/lab_pin.sym} 2130 -50 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2170 -80 0 0 {name=l62 lab=rp}
C {devices/lab_pin.sym} 2170 -50 0 0 {name=l63 lab=vdd}
T {quarter of M26, same drop} 2190 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 150 0 0 {name=M46 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 120 0 0 {name=l64 lab=rep}
C {devices/lab_pin.sym} 2130 150 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2170 180 0 0 {name=l66 lab=rn}
C {devices/lab_pin.sym} 2170 150 0 0 {name=l67 lab=vss}
T {quarter of M28, same drop} 2190 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 350 0 0 {name=M13 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 320 0 0 {name=l68 lab=rn}
C {devices/lab_pin.sym} 2130 350 0 0 {name=l69 lab=ng}
C {devices/lab_pin.sym} 2170 380 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2170 350 0 0 {name=l71 lab=vss}
T {replica dn unit} 2190 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 0 0 0 {name=M47 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l72 lab=an}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l73 lab=rep}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l74 lab=ntail2}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l75 lab=vss}
T {low VT pair} 3340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3550 0 0 0 {name=M48 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3570 -30 0 0 {name=l76 lab=ng}
C {devices/lab_pin.sym} 3530 0 0 0 {name=l77 lab=vc1}
C {devices/lab_pin.sym} 3570 30 0 0 {name=l78 lab=ntail2}
C {devices/lab_pin.sym} 3570 0 0 0 {name=l79 lab=vss}
T {low VT pair} 3590 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -250 0 0 {name=M49 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -220 0 0 {name=l80 lab=an}
C {devices/lab_pin.sym} 3280 -250 0 0 {name=l81 lab=an}
C {devices/lab_pin.sym} 3320 -280 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 3320 -250 0 0 {name=l83 lab=vdd}
T {mirror load} 3340 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3550 -250 0 0 {name=M50 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3570 -220 0 0 {name=l84 lab=ng}
C {devices/lab_pin.sym} 3530 -250 0 0 {name=l85 lab=an}
C {devices/lab_pin.sym} 3570 -280 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 3570 -250 0 0 {name=l87 lab=vdd}
T {mirror load} 3590 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3425 250 0 0 {name=M51 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3445 220 0 0 {name=l88 lab=ntail2}
C {devices/lab_pin.sym} 3405 250 0 0 {name=l89 lab=ibuf}
C {devices/lab_pin.sym} 3445 280 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 3445 250 0 0 {name=l91 lab=vss}
T {5 uA tail} 3465 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -250 0 0 {name=M52 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3820 -220 0 0 {name=l92 lab=ap}
C {devices/lab_pin.sym} 3780 -250 0 0 {name=l93 lab=rep}
C {devices/lab_pin.sym} 3820 -280 0 0 {name=l94 lab=ptail2}
C {devices/lab_pin.sym} 3820 -250 0 0 {name=l95 lab=vdd}
T {low VT pair} 3840 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4050 -250 0 0 {name=M53 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4070 -220 0 0 {name=l96 lab=ng}
C {devices/lab_pin.sym} 4030 -250 0 0 {name=l97 lab=vc1}
C {devices/lab_pin.sym} 4070 -280 0 0 {name=l98 lab=ptail2}
C {devices/lab_pin.sym} 4070 -250 0 0 {name=l99 lab=vdd}
T {low VT pair} 4090 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 0 0 0 {name=M54 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3820 -30 0 0 {name=l100 lab=ap}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l101 lab=ap}
C {devices/lab_pin.sym} 3820 30 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l103 lab=vss}
T {mirror load} 3840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4050 0 0 0 {name=M55 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4070 -30 0 0 {name=l104 lab=ng}
C {devices/lab_pin.sym} 4030 0 0 0 {name=l105 lab=ap}
C {devices/lab_pin.sym} 4070 30 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 4070 0 0 0 {name=l107 lab=vss}
T {mirror load} 4090 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3925 -500 0 0 {name=M56 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3945 -470 0 0 {name=l108 lab=ptail2}
C {devices/lab_pin.sym} 3905 -500 0 0 {name=l109 lab=pbias}
C {devices/lab_pin.sym} 3945 -530 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 3945 -500 0 0 {name=l111 lab=vdd}
T {5 uA tail} 3965 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 350 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 320 0 0 {name=l112 lab=ng}
C {devices/lab_pin.sym} 3300 380 0 0 {name=l113 lab=rep}
T {Miller capacitor, the replica node is high impedance} 3330 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -250 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -220 0 0 {name=l114 lab=pg}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l115 lab=en}
C {devices/lab_pin.sym} 2420 -280 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 2420 -250 0 0 {name=l117 lab=vdd}
T {turns the PMOS sources off} 2440 -300 0 0 0.2 0.2 {}
T {No pull-down on ng here. With the PMOS side off, the replica amplifier drives ng low itself, and a forced ng opens a 120 uA path through M48 and M47.} 2400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M18 W=80 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l118 lab=sp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l119 lab=pg}
C {devices/lab_pin.sym} 20 470 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 20 500 0 0 {name=l121 lab=vdd}
T {up source unit, long L for flicker} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M22 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l122 lab=sn}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l123 lab=ng}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l125 lab=vss}
T {dn source unit, long L for flicker} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 500 0 0 {name=M19 W=80 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 530 0 0 {name=l126 lab=sp}
C {devices/lab_pin.sym} 230 500 0 0 {name=l127 lab=pg}
C {devices/lab_pin.sym} 270 470 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 270 500 0 0 {name=l129 lab=vdd}
T {up source unit, long L for flicker} 290 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1000 0 0 {name=M23 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 970 0 0 {name=l130 lab=sn}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l131 lab=ng}
C {devices/lab_pin.sym} 270 1030 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 270 1000 0 0 {name=l133 lab=vss}
T {dn source unit, long L for flicker} 290 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 500 0 0 {name=M20 W=80 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 530 0 0 {name=l134 lab=sp}
C {devices/lab_pin.sym} 480 500 0 0 {name=l135 lab=pg}
C {devices/lab_pin.sym} 520 470 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 520 500 0 0 {name=l137 lab=vdd}
T {up source unit, long L for flicker} 540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=M24 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l138 lab=sn}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l139 lab=ng}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l141 lab=vss}
T {dn source unit, long L for flicker} 540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 500 0 0 {name=M21 W=80 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 530 0 0 {name=l142 lab=sp}
C {devices/lab_pin.sym} 730 500 0 0 {name=l143 lab=pg}
C {devices/lab_pin.sym} 770 470 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 770 500 0 0 {name=l145 lab=vdd}
T {up source unit, long L for flicker} 790 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1000 0 0 {name=M25 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 970 0 0 {name=l146 lab=sn}
C {devices/lab_pin.sym} 730 1000 0 0 {name=l147 lab=ng}
C {devices/lab_pin.sym} 770 1030 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 770 1000 0 0 {name=l149 lab=vss}
T {dn source unit, long L for flicker} 790 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=M26 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l150 lab=vc1}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l151 lab=upb}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l152 lab=sp}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l153 lab=vdd}
T {up switch into the filter. 5 u, not wider: a wider pair takes less charge near vc1 1.3 V when hot and moves the static phase error there} 1240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 700 0 0 {name=M27 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 730 0 0 {name=l154 lab=idle}
C {devices/lab_pin.sym} 1430 700 0 0 {name=l155 lab=up}
C {devices/lab_pin.sym} 1470 670 0 0 {name=l156 lab=sp}
C {devices/lab_pin.sym} 1470 700 0 0 {name=l157 lab=vdd}
T {same as M26 so the source sees one load} 1490 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 850 0 0 {name=M28 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l158 lab=vc1}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l159 lab=dn}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l160 lab=sn}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l161 lab=vss}
T {dn switch into the filter} 1240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 850 0 0 {name=M29 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 820 0 0 {name=l162 lab=idle}
C {devices/lab_pin.sym} 1430 850 0 0 {name=l163 lab=dnb}
C {devices/lab_pin.sym} 1470 880 0 0 {name=l164 lab=sn}
C {devices/lab_pin.sym} 1470 850 0 0 {name=l165 lab=vss}
T {same as M28} 1490 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M30 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l166 lab=bn}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l167 lab=idle}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l168 lab=ntail}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l169 lab=vss}
T {standard VT pair, so its tail sits lower and the vc1-side drain keeps headroom at 1.3 V} 1840 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 900 0 0 {name=M31 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 870 0 0 {name=l170 lab=bx}
C {devices/lab_pin.sym} 2030 900 0 0 {name=l171 lab=vc1}
C {devices/lab_pin.sym} 2070 930 0 0 {name=l172 lab=ntail}
C {devices/lab_pin.sym} 2070 900 0 0 {name=l173 lab=vss}
T {standard VT pair} 2090 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 650 0 0 {name=M32 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 680 0 0 {name=l174 lab=bn}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l175 lab=bn}
C {devices/lab_pin.sym} 1820 620 0 0 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 1820 650 0 0 {name=l177 lab=vdd}
T {mirror load, low VT keeps the pair saturated at 1.3 V} 1840 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 650 0 0 {name=M33 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2070 680 0 0 {name=l178 lab=bx}
C {devices/lab_pin.sym} 2030 650 0 0 {name=l179 lab=bn}
C {devices/lab_pin.sym} 2070 620 0 0 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 2070 650 0 0 {name=l181 lab=vdd}
T {mirror load} 2090 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 650 0 0 {name=M34 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 680 0 0 {name=l182 lab=bp}
C {devices/lab_pin.sym} 2280 650 0 0 {name=l183 lab=idle}
C {devices/lab_pin.sym} 2320 620 0 0 {name=l184 lab=ptail}
C {devices/lab_pin.sym} 2320 650 0 0 {name=l185 lab=vdd}
T {standard VT pair: its tail sits higher, which keeps the vc1-side drain saturated at 0.4 V and the offset near 4 mV} 2340 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 650 0 0 {name=M35 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 680 0 0 {name=l186 lab=bx}
C {devices/lab_pin.sym} 2530 650 0 0 {name=l187 lab=vc1}
C {devices/lab_pin.sym} 2570 620 0 0 {name=l188 lab=ptail}
C {devices/lab_pin.sym} 2570 650 0 0 {name=l189 lab=vdd}
T {standard VT pair} 2590 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 900 0 0 {name=M36 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 870 0 0 {name=l190 lab=bp}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l191 lab=bp}
C {devices/lab_pin.sym} 2320 930 0 0 {name=l192 lab=vss}
C {devices/lab_pin.sym} 2320 900 0 0 {name=l193 lab=vss}
T {mirror load, low VT keeps the pair saturated at 0.4 V} 2340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2550 900 0 0 {name=M37 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2570 870 0 0 {name=l194 lab=bx}
C {devices/lab_pin.sym} 2530 900 0 0 {name=l195 lab=bp}
C {devices/lab_pin.sym} 2570 930 0 0 {name=l196 lab=vss}
C {devices/lab_pin.sym} 2570 900 0 0 {name=l197 lab=vss}
T {mirror load} 2590 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 650 0 0 {name=M38 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 680 0 0 {name=l198 lab=idle}
C {devices/lab_pin.sym} 2780 650 0 0 {name=l199 lab=bx}
C {devices/lab_pin.sym} 2820 620 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 2820 650 0 0 {name=l201 lab=vdd}
T {push-pull output, sources a whole Icp} 2840 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 900 0 0 {name=M39 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l202 lab=idle}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l203 lab=bx}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} 2820 900 0 0 {name=l205 lab=vss}
T {push-pull output, sinks a whole Icp} 2840 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 900 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 870 0 0 {name=l206 lab=bx}
C {devices/lab_pin.sym} 3000 930 0 0 {name=l207 lab=idle}
T {Miller capacitor} 3030 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 900 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 870 0 0 {name=l208 lab=idle}
C {devices/lab_pin.sym} 3200 930 0 0 {name=l209 lab=vss}
T {keeps the idle node stiff while switching} 3230 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1400 0 0 {name=R4 model=res_high_po_0p69 L=12.09 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l210 lab=ptop}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l211 lab=vpre}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l212 lab=vss}
T {6.2 k, with M65 the top of the 0.4722 vdd preset divider (3 k source, tau about 0.4 us on C1)} 30 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1650 0 0 {name=R5 model=res_high_po_0p69 L=10.68 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1620 0 0 {name=l213 lab=vpre}
C {devices/lab_pin.sym} 0 1680 0 0 {name=l214 lab=pbot}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l215 lab=vss}
T {5.67 k, bottom of the preset divider} 30 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1700 0 0 {name=M40 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1670 0 0 {name=l216 lab=pbot}
C {devices/lab_pin.sym} 230 1700 0 0 {name=l217 lab=preset}
C {devices/lab_pin.sym} 270 1730 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 270 1700 0 0 {name=l219 lab=vss}
T {150 uA only during preset, 60 ohm beside 5.7 k} 290 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=M41 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l220 lab=zero}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l221 lab=preset}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l222 lab=vpre}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l223 lab=vss}
T {preset switch to C1, small against 3 k} 540 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 1500 0 0 {name=M42 W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1530 0 0 {name=l224 lab=zero}
C {devices/lab_pin.sym} 730 1500 0 0 {name=l225 lab=presetb}
C {devices/lab_pin.sym} 770 1470 0 0 {name=l226 lab=vpre}
C {devices/lab_pin.sym} 770 1500 0 0 {name=l227 lab=vdd}
T {preset switch to C1, small against 3 k} 790 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1450 0 0 {name=M43 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1480 0 0 {name=l228 lab=presetb}
C {devices/lab_pin.sym} 980 1450 0 0 {name=l229 lab=preset}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 1020 1450 0 0 {name=l231 lab=vdd}
T {preset inverter} 1040 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1650 0 0 {name=M44 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1620 0 0 {name=l232 lab=presetb}
C {devices/lab_pin.sym} 980 1650 0 0 {name=l233 lab=preset}
C {devices/lab_pin.sym} 1020 1680 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 1020 1650 0 0 {name=l235 lab=vss}
T {preset inverter} 1040 1600 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2100 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l236 lab=pbias}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l237 lab=vss}
C {devices/capa.sym} 120 2100 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 120 2070 0 0 {name=l238 lab=ntail}
C {devices/lab_pin.sym} 120 2130 0 0 {name=l239 lab=vss}
C {devices/capa.sym} 240 2100 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 240 2070 0 0 {name=l240 lab=ptail}
C {devices/lab_pin.sym} 240 2130 0 0 {name=l241 lab=vss}
C {devices/capa.sym} 360 2100 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 360 2070 0 0 {name=l242 lab=rtail}
C {devices/lab_pin.sym} 360 2130 0 0 {name=l243 lab=vss}
C {devices/capa.sym} 480 2100 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 480 2070 0 0 {name=l244 lab=vfrac}
C {devices/lab_pin.sym} 480 2130 0 0 {name=l245 lab=vss}
C {devices/capa.sym} 600 2100 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 2070 0 0 {name=l246 lab=vr}
C {devices/lab_pin.sym} 600 2130 0 0 {name=l247 lab=vss}
C {devices/capa.sym} 720 2100 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 720 2070 0 0 {name=l248 lab=ra}
C {devices/lab_pin.sym} 720 2130 0 0 {name=l249 lab=vss}
C {devices/capa.sym} 840 2100 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 840 2070 0 0 {name=l250 lab=pg}
C {devices/lab_pin.sym} 840 2130 0 0 {name=l251 lab=vss}
C {devices/capa.sym} 960 2100 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 960 2070 0 0 {name=l252 lab=ng}
C {devices/lab_pin.sym} 960 2130 0 0 {name=l253 lab=vss}
C {devices/capa.sym} 1080 2100 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1080 2070 0 0 {name=l254 lab=sp}
C {devices/lab_pin.sym} 1080 2130 0 0 {name=l255 lab=vss}
C {devices/capa.sym} 1200 2100 0 0 {name=CW11 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l256 lab=sn}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l257 lab=vss}
C {devices/capa.sym} 1320 2100 0 0 {name=CW12 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1320 2070 0 0 {name=l258 lab=idle}
C {devices/lab_pin.sym} 1320 2130 0 0 {name=l259 lab=vss}
C {devices/capa.sym} 1440 2100 0 0 {name=CW13 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1440 2070 0 0 {name=l260 lab=bn}
C {devices/lab_pin.sym} 1440 2130 0 0 {name=l261 lab=vss}
C {devices/capa.sym} 1560 2100 0 0 {name=CW14 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1560 2070 0 0 {name=l262 lab=bp}
C {devices/lab_pin.sym} 1560 2130 0 0 {name=l263 lab=vss}
C {devices/capa.sym} 1680 2100 0 0 {name=CW15 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1680 2070 0 0 {name=l264 lab=bx}
C {devices/lab_pin.sym} 1680 2130 0 0 {name=l265 lab=vss}
C {devices/capa.sym} 1800 2100 0 0 {name=CW16 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 2070 0 0 {name=l266 lab=rp}
C {devices/lab_pin.sym} 1800 2130 0 0 {name=l267 lab=vss}
C {devices/capa.sym} 1920 2100 0 0 {name=CW17 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1920 2070 0 0 {name=l268 lab=rep}
C {devices/lab_pin.sym} 1920 2130 0 0 {name=l269 lab=vss}
C {devices/capa.sym} 2040 2100 0 0 {name=CW18 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2040 2070 0 0 {name=l270 lab=rn}
C {devices/lab_pin.sym} 2040 2130 0 0 {name=l271 lab=vss}
C {devices/capa.sym} 2160 2100 0 0 {name=CW19 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2160 2070 0 0 {name=l272 lab=an}
C {devices/lab_pin.sym} 2160 2130 0 0 {name=l273 lab=vss}
C {devices/capa.sym} 2280 2100 0 0 {name=CW20 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2280 2070 0 0 {name=l274 lab=ap}
C {devices/lab_pin.sym} 2280 2130 0 0 {name=l275 lab=vss}
C {devices/capa.sym} 2400 2100 0 0 {name=CW21 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 2070 0 0 {name=l276 lab=ntail2}
C {devices/lab_pin.sym} 2400 2130 0 0 {name=l277 lab=vss}
C {devices/capa.sym} 2520 2100 0 0 {name=CW22 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2520 2070 0 0 {name=l278 lab=ptail2}
C {devices/lab_pin.sym} 2520 2130 0 0 {name=l279 lab=vss}
C {devices/capa.sym} 2640 2100 0 0 {name=CW23 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2640 2070 0 0 {name=l280 lab=vpre}
C {devices/lab_pin.sym} 2640 2130 0 0 {name=l281 lab=vss}
C {devices/capa.sym} 2760 2100 0 0 {name=CW24 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2760 2070 0 0 {name=l282 lab=pbot}
C {devices/lab_pin.sym} 2760 2130 0 0 {name=l283 lab=vss}
C {devices/capa.sym} 2880 2100 0 0 {name=CW25 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2880 2070 0 0 {name=l284 lab=presetb}
C {devices/lab_pin.sym} 2880 2130 0 0 {name=l285 lab=vss}
C {devices/capa.sym} 3000 2100 0 0 {name=CW26 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3000 2070 0 0 {name=l286 lab=vc1}
C {devices/lab_pin.sym} 3000 2130 0 0 {name=l287 lab=vss}
T {wire load, 2 fF on every internal and output net} 0 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 300 0 0 {name=R6 model=res_high_po_0p69 L=73.2 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l901 lab=vcl}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l902 lab=vss}
C {devices/lab_pin.sym} 980 300 0 0 {name=l903 lab=vss}
T {35 k, bottom of the divider, 0.194 vdd tap} 1030 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 300 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 270 0 0 {name=l904 lab=vcl}
C {devices/lab_pin.sym} 1150 330 0 0 {name=l905 lab=vss}
T {0.8 pF on the clamp level} 1180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M57 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l906 lab=ptail3}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l907 lab=pbias}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l908 lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l909 lab=vdd}
T {10 uA tail of the clamp amplifier} 40 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 2400 0 0 {name=M58 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 2430 0 0 {name=l910 lab=ca}
C {devices/lab_pin.sym} 230 2400 0 0 {name=l911 lab=vcl}
C {devices/lab_pin.sym} 270 2370 0 0 {name=l912 lab=ptail3}
C {devices/lab_pin.sym} 270 2400 0 0 {name=l913 lab=vdd}
T {input pair, PMOS for the 0.35 V input level} 290 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2400 0 0 {name=M59 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 2430 0 0 {name=l914 lab=co}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l915 lab=vc1}
C {devices/lab_pin.sym} 520 2370 0 0 {name=l916 lab=ptail3}
C {devices/lab_pin.sym} 520 2400 0 0 {name=l917 lab=vdd}
T {input pair, PMOS for the 0.35 V input level} 540 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 2650 0 0 {name=M60 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 2620 0 0 {name=l918 lab=ca}
C {devices/lab_pin.sym} 230 2650 0 0 {name=l919 lab=ca}
C {devices/lab_pin.sym} 270 2680 0 0 {name=l920 lab=vss}
C {devices/lab_pin.sym} 270 2650 0 0 {name=l921 lab=vss}
T {mirror load} 290 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2650 0 0 {name=M61 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2620 0 0 {name=l922 lab=co}
C {devices/lab_pin.sym} 480 2650 0 0 {name=l923 lab=ca}
C {devices/lab_pin.sym} 520 2680 0 0 {name=l924 lab=vss}
C {devices/lab_pin.sym} 520 2650 0 0 {name=l925 lab=vss}
T {mirror load} 540 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 2650 0 0 {name=M64 W=60 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 2620 0 0 {name=l926 lab=vdd}
C {devices/lab_pin.sym} 730 2650 0 0 {name=l927 lab=co}
C {devices/lab_pin.sym} 770 2680 0 0 {name=l928 lab=vc1}
C {devices/lab_pin.sym} 770 2650 0 0 {name=l929 lab=vss}
T {clamp follower, sources the whole dn current near 0.3 V and is cut off above it} 790 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2650 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2620 0 0 {name=l930 lab=co}
C {devices/lab_pin.sym} 1000 2680 0 0 {name=l931 lab=vss}
T {1 pF, dominant pole of the clamp loop} 1030 2600 0 0 0.2 0.2 {}
C {devices/capa.sym} 3240 2100 0 0 {name=CW27 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3240 2070 0 0 {name=l932 lab=vcl}
C {devices/lab_pin.sym} 3240 2130 0 0 {name=l933 lab=vss}
C {devices/capa.sym} 3360 2100 0 0 {name=CW28 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3360 2070 0 0 {name=l934 lab=ptail3}
C {devices/lab_pin.sym} 3360 2130 0 0 {name=l935 lab=vss}
C {devices/capa.sym} 3480 2100 0 0 {name=CW29 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3480 2070 0 0 {name=l936 lab=ca}
C {devices/lab_pin.sym} 3480 2130 0 0 {name=l937 lab=vss}
C {devices/capa.sym} 3600 2100 0 0 {name=CW30 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3600 2070 0 0 {name=l938 lab=co}
C {devices/lab_pin.sym} 3600 2130 0 0 {name=l939 lab=vss}
C {devices/capa.sym} 3840 2100 0 0 {name=CW32 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3840 2070 0 0 {name=l940 lab=zero}
C {devices/lab_pin.sym} 3840 2130 0 0 {name=l941 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1500 0 0 {name=M65 W=32 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 1470 0 0 {name=l942 lab=vdd}
C {devices/lab_pin.sym} 1330 1500 0 0 {name=l943 lab=presetb}
C {devices/lab_pin.sym} 1370 1530 0 0 {name=l944 lab=ptop}
C {devices/lab_pin.sym} 1370 1500 0 0 {name=l945 lab=vdd}
T {cuts the divider's top while preset is low, as M40 its bottom, so that the hold below can set vpre. About 0.1 k in the divider while preset is high} 1390 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1650 0 0 {name=M66 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1620 0 0 {name=l946 lab=vpre}
C {devices/lab_pin.sym} 1580 1650 0 0 {name=l947 lab=presetb}
C {devices/lab_pin.sym} 1620 1680 0 0 {name=l948 lab=idle}
C {devices/lab_pin.sym} 1620 1650 0 0 {name=l949 lab=vss}
T {hold: while preset is low vpre follows the idle node, which the buffer keeps at vc1, so the off switches M41 and M42 see no voltage and leak nothing into C1 when hot. Minimum size, it carries only leakage} 1390 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 1650 0 0 {name=M67 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 1620 0 0 {name=l950 lab=idle}
C {devices/lab_pin.sym} 1830 1650 0 0 {name=l951 lab=preset}
C {devices/lab_pin.sym} 1870 1680 0 0 {name=l952 lab=vpre}
C {devices/lab_pin.sym} 1870 1650 0 0 {name=l953 lab=vdd}
T {hold, PMOS half for vc1 up to 1.3 V} 1890 1720 0 0 0.2 0.2 {}
C {devices/capa.sym} 3960 2100 0 0 {name=CW33 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3960 2070 0 0 {name=l954 lab=ptop}
C {devices/lab_pin.sym} 3960 2130 0 0 {name=l955 lab=vss}
