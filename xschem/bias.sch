v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 -380 0 0 {name=p6 lab=tail_en}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=itail}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=ibuf}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=pbias}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {unit device, 10 uA at about 0.25 V overdrive} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M2 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l8 lab=vdd}
T {unit, mirrors M1 into M3} 460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l12 lab=vss}
T {one unit} 460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M4 W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l13 lab=pbias}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l15 lab=source}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l16 lab=vss}
T {four units of M3, nf 4} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=R1 L=8.0 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l17 lab=source}
C {devices/lab_pin.sym} 0 230 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=vss}
T {sets 10 uA in the core} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M5 W=100 L=2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l21 lab=pfilt}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l22 lab=tsrc}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l23 lab=vdd}
T {ten units: 100 uA to the oscillator tail, gate on the filtered copy of pbias} 860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M6 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l26 lab=ibuf}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l27 lab=vdd}
T {two units: 20 uA to the pump buffer} 1260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M7 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l28 lab=mid}
C {devices/lab_pin.sym} 780 100 0 0 {name=l29 lab=enb}
C {devices/lab_pin.sym} 820 130 0 0 {name=l30 lab=start}
C {devices/lab_pin.sym} 820 100 0 0 {name=l31 lab=vdd}
T {two long narrow devices in series: under 1 uA while enabled} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M15 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l34 lab=mid}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l35 lab=vdd}
T {second half of the start-up pull-up} 860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M8 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l36 lab=start}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l37 lab=nbias}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l39 lab=vss}
T {pulls start low once the core runs} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M9 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l40 lab=pbias}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l41 lab=start}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l43 lab=vss}
T {pulls pbias down, so M2 drives nbias up; a kick from pbias into nbias held both at 0.58 V at ss, 1.71 V, -40 C} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 20 530 0 0 {name=l46 lab=enb}
C {devices/lab_pin.sym} 20 500 0 0 {name=l47 lab=vdd}
T {enable inverter} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l48 lab=enb}
C {devices/lab_pin.sym} -20 750 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} 20 780 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=l51 lab=vss}
T {enable inverter} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 380 500 0 0 {name=l53 lab=en}
C {devices/lab_pin.sym} 420 530 0 0 {name=l54 lab=pbias}
C {devices/lab_pin.sym} 420 500 0 0 {name=l55 lab=vdd}
T {holds the PMOS gates at vdd when off} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=l56 lab=nbias}
C {devices/lab_pin.sym} 380 750 0 0 {name=l57 lab=enb}
C {devices/lab_pin.sym} 420 780 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 420 750 0 0 {name=l59 lab=vss}
T {holds nbias at vss when off} 460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 0 {name=l60 lab=start}
C {devices/lab_pin.sym} 780 750 0 0 {name=l61 lab=enb}
C {devices/lab_pin.sym} 820 780 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 820 750 0 0 {name=l63 lab=vss}
T {keeps the start-up off when off} 860 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -400 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l64 lab=pbias}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l65 lab=vss}
T {wire load} 1630 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -400 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l66 lab=nbias}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l67 lab=vss}
T {wire load} 1830 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 -400 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l68 lab=source}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l69 lab=vss}
T {wire load} 2030 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -400 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2200 -430 0 0 {name=l70 lab=start}
C {devices/lab_pin.sym} 2200 -370 0 0 {name=l71 lab=vss}
T {wire load} 2230 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 -400 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=l72 lab=mid}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l73 lab=vss}
T {wire load} 2430 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 -400 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 -430 0 0 {name=l74 lab=enb}
C {devices/lab_pin.sym} 2600 -370 0 0 {name=l75 lab=vss}
T {wire load} 2630 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 -400 0 0 {name=C7 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2800 -430 0 0 {name=l76 lab=itail}
C {devices/lab_pin.sym} 2800 -370 0 0 {name=l77 lab=vss}
T {wire load} 2830 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 -400 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=l78 lab=ibuf}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=l79 lab=vss}
T {wire load} 3030 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l81 lab=tail_en}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l82 lab=tail_enb}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l83 lab=vdd}
T {tail enable inverter} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l84 lab=tail_enb}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l85 lab=tail_en}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l87 lab=vss}
T {tail enable inverter} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=M18 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 0 0 {name=l88 lab=tsrc}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l89 lab=tail_enb}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l90 lab=itail}
C {devices/lab_pin.sym} 2820 100 0 0 {name=l91 lab=vdd}
T {tail switch in the mirror's drain: 40 mV at 100 uA} 2860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 70 0 0 {name=l92 lab=itail}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l93 lab=tail_enb}
C {devices/lab_pin.sym} 3220 130 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 3220 100 0 0 {name=l95 lab=vss}
T {holds the oscillator's tail diode off while tail_en is low} 3260 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 700 0 0 {name=C9 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 670 0 0 {name=l96 lab=tsrc}
C {devices/lab_pin.sym} 2000 730 0 0 {name=l97 lab=vss}
T {wire load} 2060 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 700 0 0 {name=C10 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 670 0 0 {name=l98 lab=tail_enb}
C {devices/lab_pin.sym} 2400 730 0 0 {name=l99 lab=vss}
T {wire load} 2460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=M20 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l201 lab=tsrc}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l202 lab=tail_en}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l203 lab=dump}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l204 lab=vdd}
T {steers the tail current to the dump while tail_en is low, so tsrc and pbias never jump} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=M21 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l205 lab=dump}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l206 lab=dump}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l208 lab=vss}
T {dump diode, the oscillator's reference diode, so tsrc sits where it runs} 2460 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 1000 0 0 {name=C11 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2800 970 0 0 {name=l209 lab=dump}
C {devices/lab_pin.sym} 2800 1030 0 0 {name=l210 lab=vss}
T {wire load} 2860 940 0 0 0.2 0.2 {}
T {Tail filter: the core's noise reaches the tail only through Rf and Cf (corner about 5 kHz), so the loop sees none of it above its bandwidth} -400 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1400 0 0 {name=Rf L=8000 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l211 lab=pbias}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l212 lab=pfilt}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l213 lab=vss}
T {L 8000 u, about 7.7 M: its thermal noise at the gate falls as 1/(R C^2) above the corner, and Cf must stay small for the core to start fast} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=Cf model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l214 lab=pfilt}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l215 lab=vdd}
T {2.3 pF to vdd, with M5's own 1.7 pF of gate: no more, so the core still starts within 1.5 us} 440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l216 lab=pbias}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l217 lab=late}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l218 lab=pfilt}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l219 lab=vdd}
T {bypass of Rf near vdd: ties pfilt to vdd while en is low} 860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1400 0 0 {name=Rd L=1000 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l220 lab=en}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l221 lab=late}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l222 lab=vss}
T {Rd and Cd: about 7 us, so the bypass opens about 4 us after en, once the core has settled} 1240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1400 0 0 {name=Cd model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1370 0 0 {name=l223 lab=late}
C {devices/lab_pin.sym} 1600 1430 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l225 lab=late}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l226 lab=enb}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l228 lab=vss}
T {empties Cd at once when en falls, so a restart gets the bypass again} 2060 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1400 0 0 {name=C12 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 1370 0 0 {name=l229 lab=pfilt}
C {devices/lab_pin.sym} 2400 1430 0 0 {name=l230 lab=vss}
T {wire load} 2460 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 1400 0 0 {name=C13 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2800 1370 0 0 {name=l231 lab=late}
C {devices/lab_pin.sym} 2800 1430 0 0 {name=l232 lab=vss}
T {wire load} 2860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1700 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l233 lab=pbias}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l234 lab=fast}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l235 lab=pfilt}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l236 lab=vss}
T {bypass of Rf at pbias's running level (about 0.55 V): the tail is ready within microseconds of en, long before tail_en} 860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1700 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1670 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l238 lab=late}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l239 lab=fast}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=l240 lab=vdd}
T {bypass gate inverter} 1260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1700 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1670 0 0 {name=l241 lab=fast}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l242 lab=late}
C {devices/lab_pin.sym} 1620 1730 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1620 1700 0 0 {name=l244 lab=vss}
T {bypass gate inverter} 1660 1640 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1700 0 0 {name=C14 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 1670 0 0 {name=l245 lab=fast}
C {devices/lab_pin.sym} 2000 1730 0 0 {name=l246 lab=vss}
T {wire load} 2060 1640 0 0 0.2 0.2 {}
