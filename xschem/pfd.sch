v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=fb}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=up}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=upb}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=dn}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=dnb}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=wide}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=vss}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l4 lab=upq}
T {ref side of the tri-state detector} -60 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 180 0 0 {name=l5 lab=fb}
C {devices/lab_pin.sym} -90 200 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -90 220 0 0 {name=l7 lab=rstb}
C {devices/lab_pin.sym} 90 180 0 0 {name=l8 lab=dnq}
T {fb side, same cell as x1 so the two sides match} -60 140 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 300 100 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 80 0 0 {name=l9 lab=upq}
C {devices/lab_pin.sym} 240 120 0 0 {name=l10 lab=dnq}
C {devices/lab_pin.sym} 360 100 0 0 {name=l11 lab=rstn}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 500 100 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 100 0 0 {name=l12 lab=rstn}
C {devices/lab_pin.sym} 540 100 0 0 {name=l13 lab=rstb}
T {about 200 ps of reset delay against the dead zone} 440 40 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_1.sym} 300 300 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 300 0 0 {name=l14 lab=ref}
C {devices/lab_pin.sym} 340 300 0 0 {name=l15 lab=refl}
T {isolates the flag logic from the detector clock} 240 240 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_1.sym} 300 400 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 400 0 0 {name=l16 lab=fb}
C {devices/lab_pin.sym} 340 400 0 0 {name=l17 lab=fbl}
T {dummy, gives fb the same load as ref} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l18 lab=upi}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l19 lab=upq}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l21 lab=vdd}
T {first inverter of the true path, minimum size so that its delay matches two complement stages} 840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l22 lab=upi}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l23 lab=upq}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l25 lab=vss}
T {half the PMOS width for a centred trip} 840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -200 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -170 0 0 {name=l26 lab=up}
C {devices/lab_pin.sym} 1030 -200 0 0 {name=l27 lab=upi}
C {devices/lab_pin.sym} 1070 -230 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1070 -200 0 0 {name=l29 lab=vdd}
T {weak pull-up, 1 u against 4 u: up and upb fall fast and rise slowly, so the two PMOS switches overlap at each change and sp never floats; a floating sp stored charge that hung on temperature} 1090 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -60 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -90 0 0 {name=l30 lab=up}
C {devices/lab_pin.sym} 1030 -60 0 0 {name=l31 lab=upi}
C {devices/lab_pin.sym} 1070 -30 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1070 -60 0 0 {name=l33 lab=vss}
T {strong pull-down, see the pull-up} 1090 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l34 lab=upc1}
C {devices/lab_pin.sym} 780 120 0 0 {name=l35 lab=upq}
C {devices/lab_pin.sym} 820 150 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 820 120 0 0 {name=l37 lab=vss}
T {first of two complement inverters, minimum size} 840 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=l38 lab=upc1}
C {devices/lab_pin.sym} 780 260 0 0 {name=l39 lab=upq}
C {devices/lab_pin.sym} 820 230 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 820 260 0 0 {name=l41 lab=vdd}
T {first of two complement inverters, minimum size} 840 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 120 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 150 0 0 {name=l42 lab=upb}
C {devices/lab_pin.sym} 1030 120 0 0 {name=l43 lab=upc2}
C {devices/lab_pin.sym} 1070 90 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1070 120 0 0 {name=l45 lab=vdd}
T {as the true output stage, weak pull-up} 1090 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 260 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 230 0 0 {name=l46 lab=upb}
C {devices/lab_pin.sym} 1030 260 0 0 {name=l47 lab=upc2}
C {devices/lab_pin.sym} 1070 290 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1070 260 0 0 {name=l49 lab=vss}
T {as the true output stage, strong pull-down} 1090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l50 lab=dni}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l51 lab=dnq}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l53 lab=vdd}
T {first inverter of the true path, minimum size so that its delay matches two complement stages} 1340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 0 0 {name=l54 lab=dni}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l55 lab=dnq}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=l57 lab=vss}
T {half the PMOS width for a centred trip} 1340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -200 0 0 {name=M11 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -170 0 0 {name=l58 lab=dn}
C {devices/lab_pin.sym} 1530 -200 0 0 {name=l59 lab=dni}
C {devices/lab_pin.sym} 1570 -230 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1570 -200 0 0 {name=l61 lab=vdd}
T {strong pull-up, 8 u against 0.5 u: dn and dnb rise fast and fall slowly, so the two NMOS switches overlap at each change and sn never floats} 1590 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -60 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -90 0 0 {name=l62 lab=dn}
C {devices/lab_pin.sym} 1530 -60 0 0 {name=l63 lab=dni}
C {devices/lab_pin.sym} 1570 -30 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1570 -60 0 0 {name=l65 lab=vss}
T {weak pull-down, see the pull-up} 1590 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 90 0 0 {name=l66 lab=dnc1}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l67 lab=dnq}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l69 lab=vss}
T {first of two complement inverters, minimum size} 1340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 260 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 290 0 0 {name=l70 lab=dnc1}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l71 lab=dnq}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1320 260 0 0 {name=l73 lab=vdd}
T {first of two complement inverters, minimum size} 1340 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 120 0 0 {name=M15 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 150 0 0 {name=l74 lab=dnb}
C {devices/lab_pin.sym} 1530 120 0 0 {name=l75 lab=dnc2}
C {devices/lab_pin.sym} 1570 90 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1570 120 0 0 {name=l77 lab=vdd}
T {as the true output stage, strong pull-up} 1590 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 260 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 230 0 0 {name=l78 lab=dnb}
C {devices/lab_pin.sym} 1530 260 0 0 {name=l79 lab=dnc2}
C {devices/lab_pin.sym} 1570 290 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1570 260 0 0 {name=l81 lab=vss}
T {as the true output stage, weak pull-down} 1590 210 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 300 500 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 480 0 0 {name=l82 lab=upq}
C {devices/lab_pin.sym} 240 520 0 0 {name=l83 lab=dnq}
C {devices/lab_pin.sym} 360 500 0 0 {name=l84 lab=either}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 100 700 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 700 0 0 {name=l85 lab=refl}
C {devices/lab_pin.sym} 140 700 0 0 {name=l86 lab=refd1}
T {ref delay chain, sets the 1.5 ns lag threshold. clkdlybuf4s50 is used because dlygate4sd3 holds a 0.42/0.5 hvt PMOS whose ss model bin fails the BSIM4 parameter check} 40 640 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 300 700 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 700 0 0 {name=l87 lab=refd1}
C {devices/lab_pin.sym} 340 700 0 0 {name=l88 lab=refd2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 500 700 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 700 0 0 {name=l89 lab=refd2}
C {devices/lab_pin.sym} 540 700 0 0 {name=l90 lab=refd3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 700 700 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 700 0 0 {name=l91 lab=refd3}
C {devices/lab_pin.sym} 740 700 0 0 {name=l92 lab=refd4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 900 700 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 700 0 0 {name=l93 lab=refd4}
C {devices/lab_pin.sym} 940 700 0 0 {name=l94 lab=refd5}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1100 700 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l95 lab=refd5}
C {devices/lab_pin.sym} 1140 700 0 0 {name=l96 lab=refd6}
C {sky130_stdcells/dfxtp_1.sym} 400 900 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 890 0 0 {name=l97 lab=refd6}
C {devices/lab_pin.sym} 310 910 0 0 {name=l98 lab=either}
C {devices/lab_pin.sym} 490 890 0 0 {name=l99 lab=lag}
T {samples up or dn at the delayed ref edge} 340 840 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 100 1100 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 1100 0 0 {name=l100 lab=dnq}
C {devices/lab_pin.sym} 140 1100 0 0 {name=l101 lab=dnd1}
T {dn delay chain, sets the 1.3 ns lead threshold} 40 1040 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 300 1100 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 1100 0 0 {name=l102 lab=dnd1}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l103 lab=dnd2}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 500 1100 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 1100 0 0 {name=l104 lab=dnd2}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l105 lab=dnd3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 100 1200 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 1200 0 0 {name=l106 lab=upq}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l107 lab=upd}
T {dummy, gives upq the same load as dnq} 40 1140 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 400 1300 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 1290 0 0 {name=l108 lab=refl}
C {devices/lab_pin.sym} 310 1310 0 0 {name=l109 lab=dnd3}
C {devices/lab_pin.sym} 490 1290 0 0 {name=l110 lab=lead}
T {dn already high for the chain delay at the ref edge} 340 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 700 1100 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 640 1080 0 0 {name=l111 lab=lag}
C {devices/lab_pin.sym} 640 1120 0 0 {name=l112 lab=lead}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l113 lab=flagged}
C {sky130_stdcells/dfxtp_1.sym} 1000 1100 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 910 1090 0 0 {name=l114 lab=refl}
C {devices/lab_pin.sym} 910 1110 0 0 {name=l115 lab=flagged}
C {devices/lab_pin.sym} 1090 1090 0 0 {name=l116 lab=wide}
T {both samples land in the same ref cycle here} 940 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 1600 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -200 1570 0 0 {name=l117 lab=upq}
C {devices/lab_pin.sym} -200 1630 0 0 {name=l118 lab=vss}
C {devices/capa.sym} -80 1600 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -80 1570 0 0 {name=l119 lab=dnq}
C {devices/lab_pin.sym} -80 1630 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 40 1600 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 40 1570 0 0 {name=l121 lab=rstn}
C {devices/lab_pin.sym} 40 1630 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 160 1600 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 160 1570 0 0 {name=l123 lab=rstb}
C {devices/lab_pin.sym} 160 1630 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 280 1600 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 280 1570 0 0 {name=l125 lab=upi}
C {devices/lab_pin.sym} 280 1630 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 400 1600 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l127 lab=upc1}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 520 1600 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l129 lab=dni}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 640 1600 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 640 1570 0 0 {name=l131 lab=dnc1}
C {devices/lab_pin.sym} 640 1630 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 760 1600 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 760 1570 0 0 {name=l133 lab=up}
C {devices/lab_pin.sym} 760 1630 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 880 1600 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 880 1570 0 0 {name=l135 lab=upb}
C {devices/lab_pin.sym} 880 1630 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 1000 1600 0 0 {name=CW11 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l137 lab=dn}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 1120 1600 0 0 {name=CW12 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l139 lab=dnb}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 1240 1600 0 0 {name=CW13 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1240 1570 0 0 {name=l141 lab=either}
C {devices/lab_pin.sym} 1240 1630 0 0 {name=l142 lab=vss}
C {devices/capa.sym} 1360 1600 0 0 {name=CW14 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 1570 0 0 {name=l143 lab=lag}
C {devices/lab_pin.sym} 1360 1630 0 0 {name=l144 lab=vss}
C {devices/capa.sym} 1480 1600 0 0 {name=CW15 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1480 1570 0 0 {name=l145 lab=lead}
C {devices/lab_pin.sym} 1480 1630 0 0 {name=l146 lab=vss}
C {devices/capa.sym} 1600 1600 0 0 {name=CW16 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l147 lab=flagged}
C {devices/lab_pin.sym} 1600 1630 0 0 {name=l148 lab=vss}
C {devices/capa.sym} 1720 1600 0 0 {name=CW17 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1720 1570 0 0 {name=l149 lab=wide}
C {devices/lab_pin.sym} 1720 1630 0 0 {name=l150 lab=vss}
C {devices/capa.sym} 1840 1600 0 0 {name=CW18 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1840 1570 0 0 {name=l151 lab=refl}
C {devices/lab_pin.sym} 1840 1630 0 0 {name=l152 lab=vss}
C {devices/capa.sym} 1960 1600 0 0 {name=CW19 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1960 1570 0 0 {name=l153 lab=fbl}
C {devices/lab_pin.sym} 1960 1630 0 0 {name=l154 lab=vss}
C {devices/capa.sym} 2080 1600 0 0 {name=CW20 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2080 1570 0 0 {name=l155 lab=upd}
C {devices/lab_pin.sym} 2080 1630 0 0 {name=l156 lab=vss}
C {devices/capa.sym} 2200 1600 0 0 {name=CW21 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2200 1570 0 0 {name=l157 lab=refd1}
C {devices/lab_pin.sym} 2200 1630 0 0 {name=l158 lab=vss}
C {devices/capa.sym} 2320 1600 0 0 {name=CW22 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2320 1570 0 0 {name=l159 lab=refd2}
C {devices/lab_pin.sym} 2320 1630 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 2440 1600 0 0 {name=CW23 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2440 1570 0 0 {name=l161 lab=refd3}
C {devices/lab_pin.sym} 2440 1630 0 0 {name=l162 lab=vss}
C {devices/capa.sym} 2560 1600 0 0 {name=CW24 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2560 1570 0 0 {name=l163 lab=refd4}
C {devices/lab_pin.sym} 2560 1630 0 0 {name=l164 lab=vss}
C {devices/capa.sym} 2680 1600 0 0 {name=CW25 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2680 1570 0 0 {name=l165 lab=refd5}
C {devices/lab_pin.sym} 2680 1630 0 0 {name=l166 lab=vss}
C {devices/capa.sym} 2800 1600 0 0 {name=CW26 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2800 1570 0 0 {name=l167 lab=refd6}
C {devices/lab_pin.sym} 2800 1630 0 0 {name=l168 lab=vss}
C {devices/capa.sym} 2920 1600 0 0 {name=CW27 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2920 1570 0 0 {name=l169 lab=dnd1}
C {devices/lab_pin.sym} 2920 1630 0 0 {name=l170 lab=vss}
C {devices/capa.sym} 3040 1600 0 0 {name=CW28 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3040 1570 0 0 {name=l171 lab=dnd2}
C {devices/lab_pin.sym} 3040 1630 0 0 {name=l172 lab=vss}
C {devices/capa.sym} 3160 1600 0 0 {name=CW29 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3160 1570 0 0 {name=l173 lab=dnd3}
C {devices/lab_pin.sym} 3160 1630 0 0 {name=l174 lab=vss}
T {wire load, 2 fF on every internal and output net} -200 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 420 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 0 {name=l901 lab=upc2}
C {devices/lab_pin.sym} 780 420 0 0 {name=l902 lab=upc1}
C {devices/lab_pin.sym} 820 390 0 0 {name=l903 lab=vdd}
C {devices/lab_pin.sym} 820 420 0 0 {name=l904 lab=vdd}
T {second complement inverter, drives the output stage} 840 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 560 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 530 0 0 {name=l905 lab=upc2}
C {devices/lab_pin.sym} 780 560 0 0 {name=l906 lab=upc1}
C {devices/lab_pin.sym} 820 590 0 0 {name=l907 lab=vss}
C {devices/lab_pin.sym} 820 560 0 0 {name=l908 lab=vss}
T {half the PMOS width for a centred trip} 840 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 420 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l909 lab=dnc2}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l910 lab=dnc1}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l911 lab=vdd}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l912 lab=vdd}
T {second complement inverter, drives the output stage} 1340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 560 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l913 lab=dnc2}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l914 lab=dnc1}
C {devices/lab_pin.sym} 1320 590 0 0 {name=l915 lab=vss}
C {devices/lab_pin.sym} 1320 560 0 0 {name=l916 lab=vss}
T {half the PMOS width for a centred trip} 1340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 420 0 0 {name=M21 W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l917 lab=upl}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l918 lab=upq}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l919 lab=vdd}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l920 lab=vdd}
T {small extra load on upq: delays the up pair a little, sized to centre the static error over the supply and temperature ranges with ref and fb through the top level's buffers. A larger load drifts: its delay grows when cold} 1840 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 560 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l921 lab=upl}
C {devices/lab_pin.sym} 1780 560 0 0 {name=l922 lab=upq}
C {devices/lab_pin.sym} 1820 590 0 0 {name=l923 lab=vss}
C {devices/lab_pin.sym} 1820 560 0 0 {name=l924 lab=vss}
T {minimum NMOS, as in the load above} 1840 510 0 0 0.2 0.2 {}
C {devices/capa.sym} 3400 1600 0 0 {name=CW40 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3400 1570 0 0 {name=l925 lab=upc2}
C {devices/lab_pin.sym} 3400 1630 0 0 {name=l926 lab=vss}
C {devices/capa.sym} 3520 1600 0 0 {name=CW41 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3520 1570 0 0 {name=l927 lab=dnc2}
C {devices/lab_pin.sym} 3520 1630 0 0 {name=l928 lab=vss}
C {devices/capa.sym} 3640 1600 0 0 {name=CW42 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3640 1570 0 0 {name=l929 lab=upl}
C {devices/lab_pin.sym} 3640 1630 0 0 {name=l930 lab=vss}
