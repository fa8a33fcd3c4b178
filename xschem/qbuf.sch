v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -180 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=7.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l2 lab=mid}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {W 7.4 u: sets the 50% duty at the output, centred between ss and ff} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=4.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {W 4.5 u: area for matching, the divider output drives it} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M3 W=19.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l10 lab=out}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l12 lab=vdd}
T {W 19.5 u: drives clkinv_8 and 40 fF of wire with fast edges, so mismatch costs little delay} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M4 W=7.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 620 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l15 lab=mid}
C {devices/lab_pin.sym} 620 100 0 0 {name=l16 lab=vss}
T {W 7.5 u: edges near equal with the 19.5 u PMOS} 640 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 300 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 270 0 0 {name=l17 lab=mid}
C {devices/lab_pin.sym} 300 330 0 0 {name=l18 lab=vss}
T {wire load} 320 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 300 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 270 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 900 330 0 0 {name=l20 lab=vss}
T {wire load} 920 290 0 0 0.2 0.2 {}
