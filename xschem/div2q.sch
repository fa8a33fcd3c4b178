v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=ckb}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=q0}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=q90}
C {devices/opin.sym} -600 -320 0 0 {name=p5 lab=q180}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=q270}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=vss}
T {Pseudo-NMOS divide-by-2 with buffered outputs and keepers between opposite phases} -600 -520 0 0 0.2 0.2 {}
T {stage n0} -40 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1 W=7.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l2 lab=n0}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=vdd}
T {W 7.5 u: load, sets the rise against VOL; three times the first cut for matching} 240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 W=7.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=n0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 lab=n0_ck}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=n90}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {W 7.5 u: data, ck side, scaled with the load} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=n0_ck}
C {devices/lab_pin.sym} 20 230 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 lab=ck}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {W 12 u: clock, wider to keep VOL low} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 W=7.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=n0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l14 lab=n0_ckb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=n180}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
T {W 7.5 u: data, ckb side, scaled with the load} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M5 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l17 lab=n0_ckb}
C {devices/lab_pin.sym} 420 230 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l19 lab=ckb}
C {devices/lab_pin.sym} 420 200 0 0 {name=l20 lab=vss}
T {W 12 u: clock, wider to keep VOL low} 440 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 400 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 100 370 0 0 {name=l21 lab=n0}
C {devices/lab_pin.sym} 100 430 0 0 {name=l22 lab=vss}
T {wire load} 120 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 400 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 370 0 0 {name=l23 lab=n0_ck}
C {devices/lab_pin.sym} 300 430 0 0 {name=l24 lab=vss}
T {wire load} 320 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 400 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 500 370 0 0 {name=l25 lab=n0_ckb}
C {devices/lab_pin.sym} 500 430 0 0 {name=l26 lab=vss}
T {wire load} 520 390 0 0 0.2 0.2 {}
T {stage n90} 760 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M6 W=7.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l28 lab=n90}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l30 lab=vdd}
T {W 7.5 u: load, sets the rise against VOL; three times the first cut for matching} 1040 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M7 W=7.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l31 lab=n90}
C {devices/lab_pin.sym} 820 30 0 0 {name=l32 lab=n90_ck}
C {devices/lab_pin.sym} 780 0 0 0 {name=l33 lab=n270}
C {devices/lab_pin.sym} 820 0 0 0 {name=l34 lab=vss}
T {W 7.5 u: data, ck side, scaled with the load} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M8 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l35 lab=n90_ck}
C {devices/lab_pin.sym} 820 230 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 780 200 0 0 {name=l37 lab=ck}
C {devices/lab_pin.sym} 820 200 0 0 {name=l38 lab=vss}
T {W 12 u: clock, wider to keep VOL low} 840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M9 W=7.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l39 lab=n90}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l40 lab=n90_ckb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l41 lab=n180}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l42 lab=vss}
T {W 7.5 u: data, ckb side, scaled with the load} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M10 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l43 lab=n90_ckb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l45 lab=ckb}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l46 lab=vss}
T {W 12 u: clock, wider to keep VOL low} 1240 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 400 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 370 0 0 {name=l47 lab=n90}
C {devices/lab_pin.sym} 900 430 0 0 {name=l48 lab=vss}
T {wire load} 920 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 400 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l49 lab=n90_ck}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l50 lab=vss}
T {wire load} 1120 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 400 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l51 lab=n90_ckb}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l52 lab=vss}
T {wire load} 1320 390 0 0 0.2 0.2 {}
T {stage n180} 1560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M11 W=7.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l54 lab=n180}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l56 lab=vdd}
T {W 7.5 u: load, sets the rise against VOL; three times the first cut for matching} 1840 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M12 W=7.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l57 lab=n180}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l58 lab=n180_ck}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l59 lab=n270}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l60 lab=vss}
T {W 7.5 u: data, ck side, scaled with the load} 1640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M13 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l61 lab=n180_ck}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l63 lab=ck}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l64 lab=vss}
T {W 12 u: clock, wider to keep VOL low} 1640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M14 W=7.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l65 lab=n180}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l66 lab=n180_ckb}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l67 lab=n0}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l68 lab=vss}
T {W 7.5 u: data, ckb side, scaled with the load} 2040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M15 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l69 lab=n180_ckb}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l71 lab=ckb}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l72 lab=vss}
T {W 12 u: clock, wider to keep VOL low} 2040 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 400 0 0 {name=C7 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 370 0 0 {name=l73 lab=n180}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l74 lab=vss}
T {wire load} 1720 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 400 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1900 370 0 0 {name=l75 lab=n180_ck}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l76 lab=vss}
T {wire load} 1920 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 400 0 0 {name=C9 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l77 lab=n180_ckb}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l78 lab=vss}
T {wire load} 2120 390 0 0 0.2 0.2 {}
T {stage n270} 2360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=M16 W=7.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l80 lab=n270}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l82 lab=vdd}
T {W 7.5 u: load, sets the rise against VOL; three times the first cut for matching} 2640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M17 W=7.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l83 lab=n270}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l84 lab=n270_ck}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l85 lab=n90}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l86 lab=vss}
T {W 7.5 u: data, ck side, scaled with the load} 2440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M18 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l87 lab=n270_ck}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l89 lab=ck}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l90 lab=vss}
T {W 12 u: clock, wider to keep VOL low} 2440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M19 W=7.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l91 lab=n270}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l92 lab=n270_ckb}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l93 lab=n0}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l94 lab=vss}
T {W 7.5 u: data, ckb side, scaled with the load} 2840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M20 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l95 lab=n270_ckb}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l97 lab=ckb}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l98 lab=vss}
T {W 12 u: clock, wider to keep VOL low} 2840 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 400 0 0 {name=C10 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2500 370 0 0 {name=l99 lab=n270}
C {devices/lab_pin.sym} 2500 430 0 0 {name=l100 lab=vss}
T {wire load} 2520 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 400 0 0 {name=C11 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2700 370 0 0 {name=l101 lab=n270_ck}
C {devices/lab_pin.sym} 2700 430 0 0 {name=l102 lab=vss}
T {wire load} 2720 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 400 0 0 {name=C12 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2900 370 0 0 {name=l103 lab=n270_ckb}
C {devices/lab_pin.sym} 2900 430 0 0 {name=l104 lab=vss}
T {wire load} 2920 390 0 0 0.2 0.2 {}
T {Output inverters with cross-coupled keepers between opposite phases} -40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M21 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 20 730 0 0 {name=l106 lab=q0}
C {devices/lab_pin.sym} -20 700 0 0 {name=l107 lab=n180}
C {devices/lab_pin.sym} 20 700 0 0 {name=l108 lab=vdd}
T {W 10 u: output, 2.5 to 1 for a mid-rail threshold, wide for matching} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M22 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l109 lab=q0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=l111 lab=n180}
C {devices/lab_pin.sym} 20 900 0 0 {name=l112 lab=vss}
T {W 4 u: output} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=M23 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 420 730 0 0 {name=l114 lab=q0}
C {devices/lab_pin.sym} 380 700 0 0 {name=l115 lab=q180}
C {devices/lab_pin.sym} 420 700 0 0 {name=l116 lab=vdd}
T {W 4 u: keeper, 0.4 of the output so it only pulls the crossing to mid-rail} 440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M24 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l117 lab=q0}
C {devices/lab_pin.sym} 420 930 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 380 900 0 0 {name=l119 lab=q180}
C {devices/lab_pin.sym} 420 900 0 0 {name=l120 lab=vss}
T {W 1.68 u: keeper, same ratio to the output as the PMOS} 440 880 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1100 0 0 {name=C13 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l121 lab=q0}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l122 lab=vss}
T {wire load} 220 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=M25 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 820 730 0 0 {name=l124 lab=q180}
C {devices/lab_pin.sym} 780 700 0 0 {name=l125 lab=n0}
C {devices/lab_pin.sym} 820 700 0 0 {name=l126 lab=vdd}
T {W 10 u: output, 2.5 to 1 for a mid-rail threshold, wide for matching} 840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M26 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l127 lab=q180}
C {devices/lab_pin.sym} 820 930 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 780 900 0 0 {name=l129 lab=n0}
C {devices/lab_pin.sym} 820 900 0 0 {name=l130 lab=vss}
T {W 4 u: output} 840 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=M27 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l132 lab=q180}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l133 lab=q0}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l134 lab=vdd}
T {W 4 u: keeper, 0.4 of the output so it only pulls the crossing to mid-rail} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M28 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l135 lab=q180}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l137 lab=q0}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l138 lab=vss}
T {W 1.68 u: keeper, same ratio to the output as the PMOS} 1240 880 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1100 0 0 {name=C14 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l139 lab=q180}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l140 lab=vss}
T {wire load} 1020 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=M29 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l142 lab=q90}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l143 lab=n270}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l144 lab=vdd}
T {W 10 u: output, 2.5 to 1 for a mid-rail threshold, wide for matching} 1640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M30 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l145 lab=q90}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l147 lab=n270}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l148 lab=vss}
T {W 4 u: output} 1640 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=M31 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l150 lab=q90}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l151 lab=q270}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l152 lab=vdd}
T {W 4 u: keeper, 0.4 of the output so it only pulls the crossing to mid-rail} 2040 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M32 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l153 lab=q90}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l155 lab=q270}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l156 lab=vss}
T {W 1.68 u: keeper, same ratio to the output as the PMOS} 2040 880 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1100 0 0 {name=C15 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l157 lab=q90}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l158 lab=vss}
T {wire load} 1820 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 700 0 0 {name=M33 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l160 lab=q270}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l161 lab=n90}
C {devices/lab_pin.sym} 2420 700 0 0 {name=l162 lab=vdd}
T {W 10 u: output, 2.5 to 1 for a mid-rail threshold, wide for matching} 2440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=M34 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l163 lab=q270}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l165 lab=n90}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l166 lab=vss}
T {W 4 u: output} 2440 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 700 0 0 {name=M35 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 670 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 2820 730 0 0 {name=l168 lab=q270}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l169 lab=q90}
C {devices/lab_pin.sym} 2820 700 0 0 {name=l170 lab=vdd}
T {W 4 u: keeper, 0.4 of the output so it only pulls the crossing to mid-rail} 2840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=M36 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l171 lab=q270}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l172 lab=vss}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l173 lab=q90}
C {devices/lab_pin.sym} 2820 900 0 0 {name=l174 lab=vss}
T {W 1.68 u: keeper, same ratio to the output as the PMOS} 2840 880 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 1100 0 0 {name=C16 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 1070 0 0 {name=l175 lab=q270}
C {devices/lab_pin.sym} 2600 1130 0 0 {name=l176 lab=vss}
T {wire load} 2620 1090 0 0 0.2 0.2 {}
