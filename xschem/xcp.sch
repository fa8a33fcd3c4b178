v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -980 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -600 -960 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -600 -940 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -600 -920 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -900 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 W=64 L=0.15 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=outn}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vss}
T {W 64 u: gm 17 mS at tt, 13.5 mS at ss, about 1.8x the worst tank loss (ss, band 15)} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=M2 W=64 L=0.15 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=outp}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l8 lab=vss}
T {matched to M1} 340 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -150 0 0 {name=M4 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -180 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} -270 -150 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} -230 -120 0 0 {name=l15 lab=sr}
C {devices/lab_pin.sym} -230 -150 0 0 {name=l16 lab=vss}
T {reference diode, 100 uA from the bias cell; W 8 u L 1 u in two fingers, the tail's unit, so the tail node's drain area stays small} -210 -210 0 0 0.2 0.2 {}
T {Tail: 25 copies of the reference unit, each with its own 2.1 k source resistor like M4's, 2.5 mA in all. The 0.21 V across each resistor cuts the units' flicker noise by about 11 dB.} -600 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -150 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l18 lab=vss}
T {wire load} 520 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -250 100 0 0 {name=Rs L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} -250 70 0 0 {name=l100 lab=sr}
C {devices/lab_pin.sym} -250 130 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} -270 100 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M10 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l103 lab=tail}
C {devices/lab_pin.sym} 80 300 0 0 {name=l104 lab=ibias}
C {devices/lab_pin.sym} 120 330 0 0 {name=l105 lab=s0}
C {devices/lab_pin.sym} 120 300 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 120 500 0 0 {name=Rs0 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 0 {name=l107 lab=s0}
C {devices/lab_pin.sym} 120 530 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 100 500 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M11 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l110 lab=tail}
C {devices/lab_pin.sym} 380 300 0 0 {name=l111 lab=ibias}
C {devices/lab_pin.sym} 420 330 0 0 {name=l112 lab=s1}
C {devices/lab_pin.sym} 420 300 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 500 0 0 {name=Rs1 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l114 lab=s1}
C {devices/lab_pin.sym} 420 530 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 400 500 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M12 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l117 lab=tail}
C {devices/lab_pin.sym} 680 300 0 0 {name=l118 lab=ibias}
C {devices/lab_pin.sym} 720 330 0 0 {name=l119 lab=s2}
C {devices/lab_pin.sym} 720 300 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 500 0 0 {name=Rs2 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l121 lab=s2}
C {devices/lab_pin.sym} 720 530 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 700 500 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M13 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l124 lab=tail}
C {devices/lab_pin.sym} 980 300 0 0 {name=l125 lab=ibias}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l126 lab=s3}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1020 500 0 0 {name=Rs3 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l128 lab=s3}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M14 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l131 lab=tail}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l132 lab=ibias}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l133 lab=s4}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 500 0 0 {name=Rs4 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l135 lab=s4}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 1300 500 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M15 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l138 lab=tail}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l139 lab=ibias}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l140 lab=s5}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1620 500 0 0 {name=Rs5 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l142 lab=s5}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1600 500 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=M16 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l145 lab=tail}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l146 lab=ibias}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l147 lab=s6}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 500 0 0 {name=Rs6 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 470 0 0 {name=l149 lab=s6}
C {devices/lab_pin.sym} 1920 530 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1900 500 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=M17 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l152 lab=tail}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l153 lab=ibias}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l154 lab=s7}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2220 500 0 0 {name=Rs7 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l156 lab=s7}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 2200 500 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=M18 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 0 {name=l159 lab=tail}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l160 lab=ibias}
C {devices/lab_pin.sym} 2520 330 0 0 {name=l161 lab=s8}
C {devices/lab_pin.sym} 2520 300 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2520 500 0 0 {name=Rs8 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 0 {name=l163 lab=s8}
C {devices/lab_pin.sym} 2520 530 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 2500 500 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M19 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l166 lab=tail}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l167 lab=ibias}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l168 lab=s9}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2820 500 0 0 {name=Rs9 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l170 lab=s9}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2800 500 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 300 0 0 {name=M20 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 270 0 0 {name=l173 lab=tail}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l174 lab=ibias}
C {devices/lab_pin.sym} 3120 330 0 0 {name=l175 lab=s10}
C {devices/lab_pin.sym} 3120 300 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3120 500 0 0 {name=Rs10 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 470 0 0 {name=l177 lab=s10}
C {devices/lab_pin.sym} 3120 530 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 3100 500 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 300 0 0 {name=M21 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 270 0 0 {name=l180 lab=tail}
C {devices/lab_pin.sym} 3380 300 0 0 {name=l181 lab=ibias}
C {devices/lab_pin.sym} 3420 330 0 0 {name=l182 lab=s11}
C {devices/lab_pin.sym} 3420 300 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3420 500 0 0 {name=Rs11 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3420 470 0 0 {name=l184 lab=s11}
C {devices/lab_pin.sym} 3420 530 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 3400 500 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 300 0 0 {name=M22 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 270 0 0 {name=l187 lab=tail}
C {devices/lab_pin.sym} 3680 300 0 0 {name=l188 lab=ibias}
C {devices/lab_pin.sym} 3720 330 0 0 {name=l189 lab=s12}
C {devices/lab_pin.sym} 3720 300 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3720 500 0 0 {name=Rs12 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3720 470 0 0 {name=l191 lab=s12}
C {devices/lab_pin.sym} 3720 530 0 0 {name=l192 lab=vss}
C {devices/lab_pin.sym} 3700 500 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=M23 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 270 0 0 {name=l194 lab=tail}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l195 lab=ibias}
C {devices/lab_pin.sym} 4020 330 0 0 {name=l196 lab=s13}
C {devices/lab_pin.sym} 4020 300 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4020 500 0 0 {name=Rs13 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 4020 470 0 0 {name=l198 lab=s13}
C {devices/lab_pin.sym} 4020 530 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 4000 500 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4300 300 0 0 {name=M24 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 270 0 0 {name=l201 lab=tail}
C {devices/lab_pin.sym} 4280 300 0 0 {name=l202 lab=ibias}
C {devices/lab_pin.sym} 4320 330 0 0 {name=l203 lab=s14}
C {devices/lab_pin.sym} 4320 300 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4320 500 0 0 {name=Rs14 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 4320 470 0 0 {name=l205 lab=s14}
C {devices/lab_pin.sym} 4320 530 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 4300 500 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 300 0 0 {name=M25 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 270 0 0 {name=l208 lab=tail}
C {devices/lab_pin.sym} 4580 300 0 0 {name=l209 lab=ibias}
C {devices/lab_pin.sym} 4620 330 0 0 {name=l210 lab=s15}
C {devices/lab_pin.sym} 4620 300 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4620 500 0 0 {name=Rs15 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 4620 470 0 0 {name=l212 lab=s15}
C {devices/lab_pin.sym} 4620 530 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 4600 500 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4900 300 0 0 {name=M26 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 270 0 0 {name=l215 lab=tail}
C {devices/lab_pin.sym} 4880 300 0 0 {name=l216 lab=ibias}
C {devices/lab_pin.sym} 4920 330 0 0 {name=l217 lab=s16}
C {devices/lab_pin.sym} 4920 300 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4920 500 0 0 {name=Rs16 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 4920 470 0 0 {name=l219 lab=s16}
C {devices/lab_pin.sym} 4920 530 0 0 {name=l220 lab=vss}
C {devices/lab_pin.sym} 4900 500 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 300 0 0 {name=M27 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 270 0 0 {name=l222 lab=tail}
C {devices/lab_pin.sym} 5180 300 0 0 {name=l223 lab=ibias}
C {devices/lab_pin.sym} 5220 330 0 0 {name=l224 lab=s17}
C {devices/lab_pin.sym} 5220 300 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 5220 500 0 0 {name=Rs17 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 5220 470 0 0 {name=l226 lab=s17}
C {devices/lab_pin.sym} 5220 530 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 5200 500 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5500 300 0 0 {name=M28 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5520 270 0 0 {name=l229 lab=tail}
C {devices/lab_pin.sym} 5480 300 0 0 {name=l230 lab=ibias}
C {devices/lab_pin.sym} 5520 330 0 0 {name=l231 lab=s18}
C {devices/lab_pin.sym} 5520 300 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 5520 500 0 0 {name=Rs18 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 5520 470 0 0 {name=l233 lab=s18}
C {devices/lab_pin.sym} 5520 530 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 5500 500 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5800 300 0 0 {name=M29 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 270 0 0 {name=l236 lab=tail}
C {devices/lab_pin.sym} 5780 300 0 0 {name=l237 lab=ibias}
C {devices/lab_pin.sym} 5820 330 0 0 {name=l238 lab=s19}
C {devices/lab_pin.sym} 5820 300 0 0 {name=l239 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 5820 500 0 0 {name=Rs19 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 5820 470 0 0 {name=l240 lab=s19}
C {devices/lab_pin.sym} 5820 530 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 5800 500 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6100 300 0 0 {name=M30 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6120 270 0 0 {name=l243 lab=tail}
C {devices/lab_pin.sym} 6080 300 0 0 {name=l244 lab=ibias}
C {devices/lab_pin.sym} 6120 330 0 0 {name=l245 lab=s20}
C {devices/lab_pin.sym} 6120 300 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 6120 500 0 0 {name=Rs20 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 6120 470 0 0 {name=l247 lab=s20}
C {devices/lab_pin.sym} 6120 530 0 0 {name=l248 lab=vss}
C {devices/lab_pin.sym} 6100 500 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6400 300 0 0 {name=M31 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 270 0 0 {name=l250 lab=tail}
C {devices/lab_pin.sym} 6380 300 0 0 {name=l251 lab=ibias}
C {devices/lab_pin.sym} 6420 330 0 0 {name=l252 lab=s21}
C {devices/lab_pin.sym} 6420 300 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 6420 500 0 0 {name=Rs21 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 6420 470 0 0 {name=l254 lab=s21}
C {devices/lab_pin.sym} 6420 530 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 6400 500 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6700 300 0 0 {name=M32 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 270 0 0 {name=l257 lab=tail}
C {devices/lab_pin.sym} 6680 300 0 0 {name=l258 lab=ibias}
C {devices/lab_pin.sym} 6720 330 0 0 {name=l259 lab=s22}
C {devices/lab_pin.sym} 6720 300 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 6720 500 0 0 {name=Rs22 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 6720 470 0 0 {name=l261 lab=s22}
C {devices/lab_pin.sym} 6720 530 0 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} 6700 500 0 0 {name=l263 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7000 300 0 0 {name=M33 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7020 270 0 0 {name=l264 lab=tail}
C {devices/lab_pin.sym} 6980 300 0 0 {name=l265 lab=ibias}
C {devices/lab_pin.sym} 7020 330 0 0 {name=l266 lab=s23}
C {devices/lab_pin.sym} 7020 300 0 0 {name=l267 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 7020 500 0 0 {name=Rs23 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 7020 470 0 0 {name=l268 lab=s23}
C {devices/lab_pin.sym} 7020 530 0 0 {name=l269 lab=vss}
C {devices/lab_pin.sym} 7000 500 0 0 {name=l270 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7300 300 0 0 {name=M34 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7320 270 0 0 {name=l271 lab=tail}
C {devices/lab_pin.sym} 7280 300 0 0 {name=l272 lab=ibias}
C {devices/lab_pin.sym} 7320 330 0 0 {name=l273 lab=s24}
C {devices/lab_pin.sym} 7320 300 0 0 {name=l274 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 7320 500 0 0 {name=Rs24 L=8 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 7320 470 0 0 {name=l275 lab=s24}
C {devices/lab_pin.sym} 7320 530 0 0 {name=l276 lab=vss}
C {devices/lab_pin.sym} 7300 500 0 0 {name=l277 lab=vss}
