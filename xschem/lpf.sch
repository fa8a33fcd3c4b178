v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vc1}
C {devices/opin.sym} -400 -380 0 0 {name=p2 lab=vtune}
C {devices/iopin.sym} -400 -370 0 0 {name=p6 lab=zero}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=smp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=smpb}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -600 0 0 {name=R1 L=26.5 model=res_high_po_0p69 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 lab=vc1}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 lab=zero}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=vss}
T {R1 13 k from 471 ohm/u plus 525 ohm of heads} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -700 0 0 {name=C1_1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -730 0 0 {name=l4 lab=zero}
C {devices/lab_pin.sym} 300 -670 0 0 {name=l5 lab=vss}
T {C1 120 pF in 66 units of 30 x 30 u, the largest the kit generator draws (0.059 mm2 of MIM)} 330 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -700 0 0 {name=C1_2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 0 {name=l6 lab=zero}
C {devices/lab_pin.sym} 420 -670 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -700 0 0 {name=C1_3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -730 0 0 {name=l8 lab=zero}
C {devices/lab_pin.sym} 540 -670 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -700 0 0 {name=C1_4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -730 0 0 {name=l10 lab=zero}
C {devices/lab_pin.sym} 660 -670 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -700 0 0 {name=C1_5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -730 0 0 {name=l12 lab=zero}
C {devices/lab_pin.sym} 780 -670 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -700 0 0 {name=C1_6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -730 0 0 {name=l14 lab=zero}
C {devices/lab_pin.sym} 900 -670 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -700 0 0 {name=C1_7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -730 0 0 {name=l16 lab=zero}
C {devices/lab_pin.sym} 1020 -670 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -700 0 0 {name=C1_8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -730 0 0 {name=l18 lab=zero}
C {devices/lab_pin.sym} 1140 -670 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -700 0 0 {name=C1_9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -730 0 0 {name=l20 lab=zero}
C {devices/lab_pin.sym} 1260 -670 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -700 0 0 {name=C1_10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -730 0 0 {name=l22 lab=zero}
C {devices/lab_pin.sym} 1380 -670 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -700 0 0 {name=C1_11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -730 0 0 {name=l24 lab=zero}
C {devices/lab_pin.sym} 1500 -670 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -580 0 0 {name=C1_12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -610 0 0 {name=l26 lab=zero}
C {devices/lab_pin.sym} 300 -550 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -580 0 0 {name=C1_13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -610 0 0 {name=l28 lab=zero}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -580 0 0 {name=C1_14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -610 0 0 {name=l30 lab=zero}
C {devices/lab_pin.sym} 540 -550 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -580 0 0 {name=C1_15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -610 0 0 {name=l32 lab=zero}
C {devices/lab_pin.sym} 660 -550 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -580 0 0 {name=C1_16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -610 0 0 {name=l34 lab=zero}
C {devices/lab_pin.sym} 780 -550 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -580 0 0 {name=C1_17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -610 0 0 {name=l36 lab=zero}
C {devices/lab_pin.sym} 900 -550 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -580 0 0 {name=C1_18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -610 0 0 {name=l38 lab=zero}
C {devices/lab_pin.sym} 1020 -550 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -580 0 0 {name=C1_19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -610 0 0 {name=l40 lab=zero}
C {devices/lab_pin.sym} 1140 -550 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -580 0 0 {name=C1_20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -610 0 0 {name=l42 lab=zero}
C {devices/lab_pin.sym} 1260 -550 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -580 0 0 {name=C1_21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -610 0 0 {name=l44 lab=zero}
C {devices/lab_pin.sym} 1380 -550 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -580 0 0 {name=C1_22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -610 0 0 {name=l46 lab=zero}
C {devices/lab_pin.sym} 1500 -550 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -460 0 0 {name=C1_23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -490 0 0 {name=l48 lab=zero}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -460 0 0 {name=C1_24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -490 0 0 {name=l50 lab=zero}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -460 0 0 {name=C1_25 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -490 0 0 {name=l52 lab=zero}
C {devices/lab_pin.sym} 540 -430 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -460 0 0 {name=C1_26 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -490 0 0 {name=l54 lab=zero}
C {devices/lab_pin.sym} 660 -430 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -460 0 0 {name=C1_27 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -490 0 0 {name=l56 lab=zero}
C {devices/lab_pin.sym} 780 -430 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -460 0 0 {name=C1_28 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -490 0 0 {name=l58 lab=zero}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -460 0 0 {name=C1_29 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -490 0 0 {name=l60 lab=zero}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -460 0 0 {name=C1_30 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -490 0 0 {name=l62 lab=zero}
C {devices/lab_pin.sym} 1140 -430 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -460 0 0 {name=C1_31 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -490 0 0 {name=l64 lab=zero}
C {devices/lab_pin.sym} 1260 -430 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -460 0 0 {name=C1_32 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -490 0 0 {name=l66 lab=zero}
C {devices/lab_pin.sym} 1380 -430 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -460 0 0 {name=C1_33 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -490 0 0 {name=l68 lab=zero}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -340 0 0 {name=C1_34 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l70 lab=zero}
C {devices/lab_pin.sym} 300 -310 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -340 0 0 {name=C1_35 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l72 lab=zero}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -340 0 0 {name=C1_36 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -370 0 0 {name=l74 lab=zero}
C {devices/lab_pin.sym} 540 -310 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -340 0 0 {name=C1_37 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -370 0 0 {name=l76 lab=zero}
C {devices/lab_pin.sym} 660 -310 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -340 0 0 {name=C1_38 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -370 0 0 {name=l78 lab=zero}
C {devices/lab_pin.sym} 780 -310 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -340 0 0 {name=C1_39 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l80 lab=zero}
C {devices/lab_pin.sym} 900 -310 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -340 0 0 {name=C1_40 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l82 lab=zero}
C {devices/lab_pin.sym} 1020 -310 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -340 0 0 {name=C1_41 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -370 0 0 {name=l84 lab=zero}
C {devices/lab_pin.sym} 1140 -310 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -340 0 0 {name=C1_42 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -370 0 0 {name=l86 lab=zero}
C {devices/lab_pin.sym} 1260 -310 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -340 0 0 {name=C1_43 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -370 0 0 {name=l88 lab=zero}
C {devices/lab_pin.sym} 1380 -310 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -340 0 0 {name=C1_44 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=l90 lab=zero}
C {devices/lab_pin.sym} 1500 -310 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -220 0 0 {name=C1_45 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -250 0 0 {name=l92 lab=zero}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -220 0 0 {name=C1_46 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l94 lab=zero}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -220 0 0 {name=C1_47 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -250 0 0 {name=l96 lab=zero}
C {devices/lab_pin.sym} 540 -190 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -220 0 0 {name=C1_48 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -250 0 0 {name=l98 lab=zero}
C {devices/lab_pin.sym} 660 -190 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -220 0 0 {name=C1_49 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l100 lab=zero}
C {devices/lab_pin.sym} 780 -190 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -220 0 0 {name=C1_50 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -250 0 0 {name=l102 lab=zero}
C {devices/lab_pin.sym} 900 -190 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -220 0 0 {name=C1_51 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l104 lab=zero}
C {devices/lab_pin.sym} 1020 -190 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -220 0 0 {name=C1_52 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -250 0 0 {name=l106 lab=zero}
C {devices/lab_pin.sym} 1140 -190 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -220 0 0 {name=C1_53 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -250 0 0 {name=l108 lab=zero}
C {devices/lab_pin.sym} 1260 -190 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -220 0 0 {name=C1_54 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l110 lab=zero}
C {devices/lab_pin.sym} 1380 -190 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -220 0 0 {name=C1_55 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -250 0 0 {name=l112 lab=zero}
C {devices/lab_pin.sym} 1500 -190 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=C1_56 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l114 lab=zero}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -100 0 0 {name=C1_57 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l116 lab=zero}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -100 0 0 {name=C1_58 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -130 0 0 {name=l118 lab=zero}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -100 0 0 {name=C1_59 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l120 lab=zero}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -100 0 0 {name=C1_60 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -130 0 0 {name=l122 lab=zero}
C {devices/lab_pin.sym} 780 -70 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=C1_61 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l124 lab=zero}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -100 0 0 {name=C1_62 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l126 lab=zero}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -100 0 0 {name=C1_63 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -130 0 0 {name=l128 lab=zero}
C {devices/lab_pin.sym} 1140 -70 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -100 0 0 {name=C1_64 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -130 0 0 {name=l130 lab=zero}
C {devices/lab_pin.sym} 1260 -70 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -100 0 0 {name=C1_65 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -130 0 0 {name=l132 lab=zero}
C {devices/lab_pin.sym} 1380 -70 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -100 0 0 {name=C1_66 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l134 lab=zero}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l135 lab=vss}
C {devices/capa.sym} 0 -300 0 0 {name=C10 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l136 lab=zero}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l137 lab=vss}
T {wire load} 30 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=C2_1 model=cap_mim_m3_1 W=29.4 L=29.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=l138 lab=vc1}
C {devices/lab_pin.sym} 300 130 0 0 {name=l139 lab=vss}
T {C2 7 pF in four 29.4 u units, the same unit as C3} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 100 0 0 {name=C2_2 model=cap_mim_m3_1 W=29.4 L=29.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 0 {name=l140 lab=vc1}
C {devices/lab_pin.sym} 460 130 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 100 0 0 {name=C2_3 model=cap_mim_m3_1 W=29.4 L=29.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l142 lab=vc1}
C {devices/lab_pin.sym} 620 130 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 100 0 0 {name=C2_4 model=cap_mim_m3_1 W=29.4 L=29.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 70 0 0 {name=l144 lab=vc1}
C {devices/lab_pin.sym} 780 130 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l146 lab=vc1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l147 lab=smp}
C {devices/lab_pin.sym} 20 430 0 0 {name=l148 lab=sample}
C {devices/lab_pin.sym} 20 400 0 0 {name=l149 lab=vss}
T {lvt, W 2 u: 0.57 to 1.56 k over vc1 at tt, 4.8 k at 0.85 V at ss, 1.71 V, -40 C (26.8 k as a standard NMOS). Kept small because its charge lands on C3} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l150 lab=vc1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l151 lab=smpb}
C {devices/lab_pin.sym} 420 430 0 0 {name=l152 lab=sample}
C {devices/lab_pin.sym} 420 400 0 0 {name=l153 lab=vc1}
T {W 4 u carries the top of the range. Its well sits on vc1 because the cell has no vdd} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 650 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 0 {name=l154 lab=vc1}
C {devices/lab_pin.sym} -20 650 0 0 {name=l155 lab=smpb}
C {devices/lab_pin.sym} 20 680 0 0 {name=l156 lab=vc1}
C {devices/lab_pin.sym} 20 650 0 0 {name=l157 lab=vss}
T {half-size dummy, vc1 side} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 650 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 620 0 0 {name=l158 lab=sample}
C {devices/lab_pin.sym} 380 650 0 0 {name=l159 lab=smpb}
C {devices/lab_pin.sym} 420 680 0 0 {name=l160 lab=sample}
C {devices/lab_pin.sym} 420 650 0 0 {name=l161 lab=vss}
T {half-size dummy, R3 side} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 650 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 620 0 0 {name=l162 lab=vc1}
C {devices/lab_pin.sym} 780 650 0 0 {name=l163 lab=smp}
C {devices/lab_pin.sym} 820 680 0 0 {name=l164 lab=vc1}
C {devices/lab_pin.sym} 820 650 0 0 {name=l165 lab=vc1}
T {half-size dummy, vc1 side} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 650 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l166 lab=sample}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l167 lab=smp}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l168 lab=sample}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l169 lab=vc1}
T {half-size dummy, R3 side} 1260 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 400 0 0 {name=C11 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 370 0 0 {name=l170 lab=sample}
C {devices/lab_pin.sym} 800 430 0 0 {name=l171 lab=vss}
T {wire load} 830 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 950 0 0 {name=R3 L=13.3 model=res_high_po_0p69 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 920 0 0 {name=l172 lab=sample}
C {devices/lab_pin.sym} 0 980 0 0 {name=l173 lab=vtune}
C {devices/lab_pin.sym} -20 950 0 0 {name=l174 lab=vss}
T {6.8 k. The switch adds 1.2 k at vc1 0.85 V at tt to make 8 k} 40 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 950 0 0 {name=C3 model=cap_mim_m3_1 W=29.4 L=29.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 920 0 0 {name=l175 lab=vtune}
C {devices/lab_pin.sym} 400 980 0 0 {name=l176 lab=vss}
T {C3 1.75 pF, so that with 0.25 pF of varactor on vtune the pole sees 2 pF} 430 890 0 0 0.2 0.2 {}
