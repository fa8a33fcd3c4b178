v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -980 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -960 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 -940 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -600 -920 0 0 {name=p4 lab=ckb}
C {devices/opin.sym} -600 -900 0 0 {name=p5 lab=ckd}
C {devices/iopin.sym} -600 -880 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -860 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -800 0 0 {name=Ccp model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 -770 0 0 {name=l2 lab=ap}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 -950 0 0 {name=Rfp L=50 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -980 0 0 {name=l3 lab=ap}
C {devices/lab_pin.sym} 150 -920 0 0 {name=l4 lab=xp}
C {devices/lab_pin.sym} 130 -950 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -840 0 0 {name=Mp1p W=24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -810 0 0 {name=l6 lab=xp}
C {devices/lab_pin.sym} 180 -840 0 0 {name=l7 lab=ap}
C {devices/lab_pin.sym} 220 -870 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 220 -840 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -740 0 0 {name=Mn1p W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 0 0 {name=l10 lab=xp}
C {devices/lab_pin.sym} 180 -740 0 0 {name=l11 lab=ap}
C {devices/lab_pin.sym} 220 -710 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 220 -740 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -840 0 0 {name=Mp2p W=27 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -810 0 0 {name=l14 lab=yp}
C {devices/lab_pin.sym} 380 -840 0 0 {name=l15 lab=xp}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 420 -840 0 0 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -740 0 0 {name=Mn2p W=13.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -770 0 0 {name=l18 lab=yp}
C {devices/lab_pin.sym} 380 -740 0 0 {name=l19 lab=xp}
C {devices/lab_pin.sym} 420 -710 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 420 -740 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -840 0 0 {name=Mp3p W=24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -810 0 0 {name=l22 lab=ckb}
C {devices/lab_pin.sym} 580 -840 0 0 {name=l23 lab=yp}
C {devices/lab_pin.sym} 620 -870 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 620 -840 0 0 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -740 0 0 {name=Mn3p W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l26 lab=ckb}
C {devices/lab_pin.sym} 580 -740 0 0 {name=l27 lab=yp}
C {devices/lab_pin.sym} 620 -710 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 620 -740 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -840 0 0 {name=Mp4p W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -810 0 0 {name=l30 lab=ckd}
C {devices/lab_pin.sym} 780 -840 0 0 {name=l31 lab=yp}
C {devices/lab_pin.sym} 820 -870 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 820 -840 0 0 {name=l33 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -740 0 0 {name=Mn4p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -770 0 0 {name=l34 lab=ckd}
C {devices/lab_pin.sym} 780 -740 0 0 {name=l35 lab=yp}
C {devices/lab_pin.sym} 820 -710 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 820 -740 0 0 {name=l37 lab=vss}
C {devices/capa.sym} 1000 -800 0 0 {name=Cwp0 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 -830 0 0 {name=l38 lab=ap}
C {devices/lab_pin.sym} 1000 -770 0 0 {name=l39 lab=vss}
C {devices/capa.sym} 1100 -800 0 0 {name=Cwp1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 -830 0 0 {name=l40 lab=xp}
C {devices/lab_pin.sym} 1100 -770 0 0 {name=l41 lab=vss}
C {devices/capa.sym} 1200 -800 0 0 {name=Cwp2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 -830 0 0 {name=l42 lab=yp}
C {devices/lab_pin.sym} 1200 -770 0 0 {name=l43 lab=vss}
C {devices/capa.sym} 1300 -800 0 0 {name=Cwp3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1300 -830 0 0 {name=l44 lab=ckb}
C {devices/lab_pin.sym} 1300 -770 0 0 {name=l45 lab=vss}
C {devices/capa.sym} 1400 -800 0 0 {name=Cwp4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -830 0 0 {name=l46 lab=ckd}
C {devices/lab_pin.sym} 1400 -770 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=Ccn model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l48 lab=inn}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l49 lab=an}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 -350 0 0 {name=Rfn L=50 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -380 0 0 {name=l50 lab=an}
C {devices/lab_pin.sym} 150 -320 0 0 {name=l51 lab=xn}
C {devices/lab_pin.sym} 130 -350 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -240 0 0 {name=Mp1n W=24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l53 lab=xn}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l54 lab=an}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=Mn1n W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l57 lab=xn}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l58 lab=an}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=Mp2n W=27 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l61 lab=yn}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l62 lab=xn}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=Mn2n W=13.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l65 lab=yn}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l66 lab=xn}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=Mp3n W=24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l69 lab=ck}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l70 lab=yn}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=Mn3n W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l73 lab=ck}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l74 lab=yn}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -240 0 0 {name=Mp4n W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -210 0 0 {name=l77 lab=ckx}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l78 lab=yn}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=Mn4n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l81 lab=ckx}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l82 lab=yn}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cdummy model=cap_mim_m3_1 W=2.09 L=2.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l85 lab=ckx}
C {devices/lab_pin.sym} 800 30 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 1000 -200 0 0 {name=Cwn0 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l87 lab=an}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 1100 -200 0 0 {name=Cwn1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l89 lab=xn}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 1200 -200 0 0 {name=Cwn2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l91 lab=yn}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 1300 -200 0 0 {name=Cwn3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l93 lab=ck}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 1400 -200 0 0 {name=Cwn4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -230 0 0 {name=l95 lab=ckx}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l96 lab=vss}
T {Input: 7.6 x 7.6 u MIM into an inverter held at its own threshold by 50 u of res_high_po, because the tank sits at vdd} -300 -1050 0 0 0.2 0.2 {}
T {The quadrature error under mismatch is the second inverter's threshold offset against the first's over the slew at x, so the first two inverters have three times the area of the sizes before them (4/8 and 4.5/9 u gave 3.7 deg at ss, 3-sigma); the first adds to each tank side's load through the MIM, which the oscillator runs count. Then 12/24 u into the divider clocks} -300 -990 0 0 0.2 0.2 {}
T {ckx is a dummy of the ckd driver with a 10 fF MIM in place of the divider input, so both tank sides see the same load} -300 -1020 0 0 0.2 0.2 {}
T {W 24 u: area for matching, sets the input load} 240 -860 0 0 0.2 0.2 {}
T {W 24 u: area for matching, sets the input load} 240 -260 0 0 0.2 0.2 {}
T {W 12 u: area for matching, sets the input load} 240 -760 0 0 0.2 0.2 {}
T {W 12 u: area for matching, sets the input load} 240 -160 0 0 0.2 0.2 {}
T {W 27 u: area for matching, edges at x kept by the first inverter's equal scale} 440 -860 0 0 0.2 0.2 {}
T {W 27 u: area for matching, edges at x kept by the first inverter's equal scale} 440 -260 0 0 0.2 0.2 {}
T {W 13.5 u: area for matching} 440 -760 0 0 0.2 0.2 {}
T {W 13.5 u: area for matching} 440 -160 0 0 0.2 0.2 {}
T {W 24 u: drives the eight clock gates of div2q and the latch with fast edges, so its own offset counts little} 640 -860 0 0 0.2 0.2 {}
T {W 24 u: drives the eight clock gates of div2q and the latch with fast edges, so its own offset counts little} 640 -260 0 0 0.2 0.2 {}
T {W 12 u: edges near equal with the PMOS} 640 -760 0 0 0.2 0.2 {}
T {W 12 u: edges near equal with the PMOS} 640 -160 0 0 0.2 0.2 {}
T {Cross-coupled inverters between the two chains pull ck and ckb towards complementary edges and 50% duty} 1600 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -840 0 0 {name=Mlyp W=9 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -870 0 0 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 1620 -810 0 0 {name=l302 lab=yn}
C {devices/lab_pin.sym} 1580 -840 0 0 {name=l303 lab=yp}
C {devices/lab_pin.sym} 1620 -840 0 0 {name=l304 lab=vdd}
T {W 9 u: y latch, a third of the inverter that drives y} 1640 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -740 0 0 {name=Mlyn W=4.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -770 0 0 {name=l305 lab=yn}
C {devices/lab_pin.sym} 1620 -710 0 0 {name=l306 lab=vss}
C {devices/lab_pin.sym} 1580 -740 0 0 {name=l307 lab=yp}
C {devices/lab_pin.sym} 1620 -740 0 0 {name=l308 lab=vss}
T {W 4.5 u: y latch} 1640 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -840 0 0 {name=Mlyp2 W=9 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -870 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 1820 -810 0 0 {name=l310 lab=yp}
C {devices/lab_pin.sym} 1780 -840 0 0 {name=l311 lab=yn}
C {devices/lab_pin.sym} 1820 -840 0 0 {name=l312 lab=vdd}
T {W 9 u: y latch, a third of the inverter that drives y} 1840 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -740 0 0 {name=Mlyn2 W=4.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -770 0 0 {name=l313 lab=yp}
C {devices/lab_pin.sym} 1820 -710 0 0 {name=l314 lab=vss}
C {devices/lab_pin.sym} 1780 -740 0 0 {name=l315 lab=yn}
C {devices/lab_pin.sym} 1820 -740 0 0 {name=l316 lab=vss}
T {W 4.5 u: y latch} 1840 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -240 0 0 {name=Mlcp W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 1620 -210 0 0 {name=l318 lab=ckb}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l319 lab=ck}
C {devices/lab_pin.sym} 1620 -240 0 0 {name=l320 lab=vdd}
T {W 12 u: ck latch, half the output inverter, weak enough to follow the clock at ss} 1640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -140 0 0 {name=Mlcn W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l321 lab=ckb}
C {devices/lab_pin.sym} 1620 -110 0 0 {name=l322 lab=vss}
C {devices/lab_pin.sym} 1580 -140 0 0 {name=l323 lab=ck}
C {devices/lab_pin.sym} 1620 -140 0 0 {name=l324 lab=vss}
T {W 6 u: ck latch} 1640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -240 0 0 {name=Mlcp2 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1820 -210 0 0 {name=l326 lab=ck}
C {devices/lab_pin.sym} 1780 -240 0 0 {name=l327 lab=ckb}
C {devices/lab_pin.sym} 1820 -240 0 0 {name=l328 lab=vdd}
T {W 12 u: ck latch, half the output inverter, weak enough to follow the clock at ss} 1840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -140 0 0 {name=Mlcn2 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l329 lab=ck}
C {devices/lab_pin.sym} 1820 -110 0 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} 1780 -140 0 0 {name=l331 lab=ckb}
C {devices/lab_pin.sym} 1820 -140 0 0 {name=l332 lab=vss}
T {W 6 u: ck latch} 1840 -160 0 0 0.2 0.2 {}
