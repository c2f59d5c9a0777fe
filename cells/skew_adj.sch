v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ckb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=t[7]}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=t[6]}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=t[5]}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=t[4]}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=t[3]}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=t[2]}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=t[1]}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=t[0]}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=ckt}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=ckbt}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=RS0 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=t[0]}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {code step spread over the gate's charging, as for bit 7} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNI0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l4 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {bit 0 code inverter, minimum} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MPI0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 660 30 0 1 {name=l10 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 660 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {bit 0 code inverter} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 0 0 0 {name=RU0 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l12 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 960 30 0 0 {name=l13 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {the same spread for the ckb side} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNA0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l15 sig_type=std_logic lab=ta0}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l16 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {bit 0 buffer for the ckb side, as the code inverter} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPA0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l20 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l21 sig_type=std_logic lab=ta0}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {bit 0 buffer for the ckb side} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MCA0 W=0.42 L=0.22 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l23 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l24 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l25 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {ck load, half a unit: 0.42/0.22 carries half the charge of a 0.42/0.36 unit below and above mid-swing} 1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MCB0 W=0.42 L=0.22 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l27 sig_type=std_logic lab=ta0}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l28 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l29 sig_type=std_logic lab=ta0}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l30 sig_type=std_logic lab=vss}
T {ckb load, on while t[0] is low} 2280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 200 0 0 {name=RS1 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l31 sig_type=std_logic lab=t[1]}
C {devices/lab_pin.sym} 0 230 0 0 {name=l32 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l33 sig_type=std_logic lab=vss}
T {code step spread over the gate's charging, as for bit 7} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l34 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 300 200 0 0 {name=l35 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 340 230 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 200 0 1 {name=l37 sig_type=std_logic lab=vss}
T {bit 1 code inverter, minimum} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=MPI1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l39 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 660 230 0 1 {name=l40 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 660 200 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {bit 1 code inverter} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 200 0 0 {name=RU1 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 170 0 0 {name=l42 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 960 230 0 0 {name=l43 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 940 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {the same spread for the ckb side} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=MNA1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l45 sig_type=std_logic lab=ta1}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l46 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {bit 1 buffer for the ckb side, as the code inverter} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPA1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l50 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l51 sig_type=std_logic lab=ta1}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {bit 1 buffer for the ckb side} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MCA1 W=0.42 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l53 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l54 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l55 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {ck load, 1 units of 0.42/0.36 in one finger: its channel forms only while t[1] is high} 1960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 200 0 0 {name=MCB1 W=0.42 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l57 sig_type=std_logic lab=ta1}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l58 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l59 sig_type=std_logic lab=ta1}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {ckb load, on while t[1] is low} 2280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=RS2 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l61 sig_type=std_logic lab=t[2]}
C {devices/lab_pin.sym} 0 430 0 0 {name=l62 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l63 sig_type=std_logic lab=vss}
T {code step spread over the gate's charging, as for bit 7} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MNI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l64 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 300 400 0 0 {name=l65 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 340 430 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 400 0 1 {name=l67 sig_type=std_logic lab=vss}
T {bit 2 code inverter, minimum} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 400 0 0 {name=MPI2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l69 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 660 430 0 1 {name=l70 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 660 400 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {bit 2 code inverter} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 400 0 0 {name=RU2 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 370 0 0 {name=l72 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 960 430 0 0 {name=l73 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 940 400 0 0 {name=l74 sig_type=std_logic lab=vss}
T {the same spread for the ckb side} 1000 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=MNA2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l75 sig_type=std_logic lab=ta2}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l76 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l78 sig_type=std_logic lab=vss}
T {bit 2 buffer for the ckb side, as the code inverter} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPA2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l80 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l81 sig_type=std_logic lab=ta2}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {bit 2 buffer for the ckb side} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=MCA2 W=0.84 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l83 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l84 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l85 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l86 sig_type=std_logic lab=vss}
T {ck load, 2 units of 0.42/0.36 in one finger: its channel forms only while t[2] is high} 1960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 400 0 0 {name=MCB2 W=0.84 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 370 0 1 {name=l87 sig_type=std_logic lab=ta2}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l88 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2260 430 0 1 {name=l89 sig_type=std_logic lab=ta2}
C {devices/lab_pin.sym} 2260 400 0 1 {name=l90 sig_type=std_logic lab=vss}
T {ckb load, on while t[2] is low} 2280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 600 0 0 {name=RS3 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l91 sig_type=std_logic lab=t[3]}
C {devices/lab_pin.sym} 0 630 0 0 {name=l92 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l93 sig_type=std_logic lab=vss}
T {code step spread over the gate's charging, as for bit 7} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MNI3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l94 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 300 600 0 0 {name=l95 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 340 630 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 600 0 1 {name=l97 sig_type=std_logic lab=vss}
T {bit 3 code inverter, half the width of its load, so the load's channel charge settles in every bit alike} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 600 0 0 {name=MPI3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l99 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 660 630 0 1 {name=l100 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 660 600 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {bit 3 code inverter} 680 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 600 0 0 {name=RU3 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 570 0 0 {name=l102 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 960 630 0 0 {name=l103 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 940 600 0 0 {name=l104 sig_type=std_logic lab=vss}
T {the same spread for the ckb side} 1000 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=MNA3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l105 sig_type=std_logic lab=ta3}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l106 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l108 sig_type=std_logic lab=vss}
T {bit 3 buffer for the ckb side, as the code inverter} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPA3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l110 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l111 sig_type=std_logic lab=ta3}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {bit 3 buffer for the ckb side} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 600 0 0 {name=MCA3 W=1.68 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l113 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l114 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l115 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l116 sig_type=std_logic lab=vss}
T {ck load, 4 units of 0.42/0.36 in one finger: its channel forms only while t[3] is high} 1960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 600 0 0 {name=MCB3 W=1.68 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 570 0 1 {name=l117 sig_type=std_logic lab=ta3}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l118 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2260 630 0 1 {name=l119 sig_type=std_logic lab=ta3}
C {devices/lab_pin.sym} 2260 600 0 1 {name=l120 sig_type=std_logic lab=vss}
T {ckb load, on while t[3] is low} 2280 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 800 0 0 {name=RS4 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l121 sig_type=std_logic lab=t[4]}
C {devices/lab_pin.sym} 0 830 0 0 {name=l122 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} -20 800 0 0 {name=l123 sig_type=std_logic lab=vss}
T {code step spread over the gate's charging, as for bit 7} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 800 0 0 {name=MNI4 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 770 0 1 {name=l124 sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 300 800 0 0 {name=l125 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 340 830 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 800 0 1 {name=l127 sig_type=std_logic lab=vss}
T {bit 4 code inverter, half the width of its load, so the load's channel charge settles in every bit alike} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 800 0 0 {name=MPI4 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 770 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 800 0 0 {name=l129 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 660 830 0 1 {name=l130 sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 660 800 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {bit 4 code inverter} 680 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 800 0 0 {name=RU4 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 770 0 0 {name=l132 sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 960 830 0 0 {name=l133 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 940 800 0 0 {name=l134 sig_type=std_logic lab=vss}
T {the same spread for the ckb side} 1000 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 800 0 0 {name=MNA4 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l135 sig_type=std_logic lab=ta4}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l136 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l138 sig_type=std_logic lab=vss}
T {bit 4 buffer for the ckb side, as the code inverter} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MPA4 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l140 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l141 sig_type=std_logic lab=ta4}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {bit 4 buffer for the ckb side} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 800 0 0 {name=MCA4 W=3.36 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l143 sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l144 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l145 sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l146 sig_type=std_logic lab=vss}
T {ck load, 8 units of 0.42/0.36 in one finger: its channel forms only while t[4] is high} 1960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 800 0 0 {name=MCB4 W=3.36 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 770 0 1 {name=l147 sig_type=std_logic lab=ta4}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l148 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2260 830 0 1 {name=l149 sig_type=std_logic lab=ta4}
C {devices/lab_pin.sym} 2260 800 0 1 {name=l150 sig_type=std_logic lab=vss}
T {ckb load, on while t[4] is low} 2280 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1000 0 0 {name=RS5 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l151 sig_type=std_logic lab=t[5]}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l152 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l153 sig_type=std_logic lab=vss}
T {code step spread over the gate's charging, as for bit 7} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1000 0 0 {name=MNI5 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 970 0 1 {name=l154 sig_type=std_logic lab=tb5}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l155 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l157 sig_type=std_logic lab=vss}
T {bit 5 code inverter, half the width of its load, so the load's channel charge settles in every bit alike} 360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1000 0 0 {name=MPI5 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 970 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l159 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l160 sig_type=std_logic lab=tb5}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {bit 5 code inverter} 680 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 1000 0 0 {name=RU5 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 970 0 0 {name=l162 sig_type=std_logic lab=tb5}
C {devices/lab_pin.sym} 960 1030 0 0 {name=l163 sig_type=std_logic lab=u5}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l164 sig_type=std_logic lab=vss}
T {the same spread for the ckb side} 1000 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1000 0 0 {name=MNA5 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l165 sig_type=std_logic lab=ta5}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l166 sig_type=std_logic lab=u5}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1000 0 1 {name=l168 sig_type=std_logic lab=vss}
T {bit 5 buffer for the ckb side, as the code inverter} 1320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MPA5 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l170 sig_type=std_logic lab=u5}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l171 sig_type=std_logic lab=ta5}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {bit 5 buffer for the ckb side} 1640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1000 0 0 {name=MCA5 W=6.72 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l173 sig_type=std_logic lab=tb5}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l174 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l175 sig_type=std_logic lab=tb5}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l176 sig_type=std_logic lab=vss}
T {ck load, 16 units of 0.42/0.36 in one finger: its channel forms only while t[5] is high} 1960 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1000 0 0 {name=MCB5 W=6.72 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 970 0 1 {name=l177 sig_type=std_logic lab=ta5}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l178 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2260 1030 0 1 {name=l179 sig_type=std_logic lab=ta5}
C {devices/lab_pin.sym} 2260 1000 0 1 {name=l180 sig_type=std_logic lab=vss}
T {ckb load, on while t[5] is low} 2280 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1200 0 0 {name=RS6 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l181 sig_type=std_logic lab=t[6]}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l182 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l183 sig_type=std_logic lab=vss}
T {code step spread over the gate's charging, as for bit 7} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1200 0 0 {name=MNI6 W=6.72 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l184 sig_type=std_logic lab=tb6}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l185 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l187 sig_type=std_logic lab=vss}
T {bit 6 code inverter, half the width of its load, so the load's channel charge settles in every bit alike} 360 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1200 0 0 {name=MPI6 W=6.72 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l189 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l190 sig_type=std_logic lab=tb6}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l191 sig_type=std_logic lab=vdd}
T {bit 6 code inverter} 680 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 1200 0 0 {name=RU6 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l192 sig_type=std_logic lab=tb6}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l193 sig_type=std_logic lab=u6}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l194 sig_type=std_logic lab=vss}
T {the same spread for the ckb side} 1000 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1200 0 0 {name=MNA6 W=6.72 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l195 sig_type=std_logic lab=ta6}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l196 sig_type=std_logic lab=u6}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l198 sig_type=std_logic lab=vss}
T {bit 6 buffer for the ckb side, as the code inverter} 1320 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MPA6 W=6.72 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l200 sig_type=std_logic lab=u6}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l201 sig_type=std_logic lab=ta6}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {bit 6 buffer for the ckb side} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1200 0 0 {name=MCA6 W=13.44 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l203 sig_type=std_logic lab=tb6}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l204 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l205 sig_type=std_logic lab=tb6}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l206 sig_type=std_logic lab=vss}
T {ck load, 32 units of 0.42/0.36 in one finger: its channel forms only while t[6] is high} 1960 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1200 0 0 {name=MCB6 W=13.44 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1170 0 1 {name=l207 sig_type=std_logic lab=ta6}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l208 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2260 1230 0 1 {name=l209 sig_type=std_logic lab=ta6}
C {devices/lab_pin.sym} 2260 1200 0 1 {name=l210 sig_type=std_logic lab=vss}
T {ckb load, on while t[6] is low} 2280 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1400 0 0 {name=RS7 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l211 sig_type=std_logic lab=t[7]}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l212 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l213 sig_type=std_logic lab=vss}
T {about 200 kOhm into the code inverter's gate: a code step turns the large loads on over a few nanoseconds, so it does not kick ck far past its new timing} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1400 0 0 {name=MNI7 W=13.44 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l214 sig_type=std_logic lab=tb7}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l215 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 340 1430 0 1 {name=l216 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l217 sig_type=std_logic lab=vss}
T {bit 7 code inverter, half the width of its load, so the load's channel charge settles in every bit alike} 360 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1400 0 0 {name=MPI7 W=13.44 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l219 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l220 sig_type=std_logic lab=tb7}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l221 sig_type=std_logic lab=vdd}
T {bit 7 code inverter} 680 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 1400 0 0 {name=RU7 L=27.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1370 0 0 {name=l222 sig_type=std_logic lab=tb7}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l223 sig_type=std_logic lab=u7}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l224 sig_type=std_logic lab=vss}
T {the same spread for the ckb side} 1000 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1400 0 0 {name=MNA7 W=13.44 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l225 sig_type=std_logic lab=ta7}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l226 sig_type=std_logic lab=u7}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l228 sig_type=std_logic lab=vss}
T {bit 7 buffer for the ckb side, as the code inverter} 1320 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MPA7 W=13.44 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l230 sig_type=std_logic lab=u7}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l231 sig_type=std_logic lab=ta7}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {bit 7 buffer for the ckb side} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1400 0 0 {name=MCA7 W=26.88 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1370 0 1 {name=l233 sig_type=std_logic lab=tb7}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l234 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1940 1430 0 1 {name=l235 sig_type=std_logic lab=tb7}
C {devices/lab_pin.sym} 1940 1400 0 1 {name=l236 sig_type=std_logic lab=vss}
T {ck load, 64 units of 0.42/0.36 in one finger: its channel forms only while t[7] is high} 1960 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1400 0 0 {name=MCB7 W=26.88 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1370 0 1 {name=l237 sig_type=std_logic lab=ta7}
C {devices/lab_pin.sym} 2220 1400 0 0 {name=l238 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2260 1430 0 1 {name=l239 sig_type=std_logic lab=ta7}
C {devices/lab_pin.sym} 2260 1400 0 1 {name=l240 sig_type=std_logic lab=vss}
T {ckb load, on while t[7] is low} 2280 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MCBN W=0.42 L=0.22 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l241 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l242 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l244 sig_type=std_logic lab=vss}
T {half unit always on, so code 128 loads both phases equally} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1600 0 0 {name=MCAN W=0.42 L=0.22 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l246 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l248 sig_type=std_logic lab=vss}
T {half unit always off, balances the off-state load of the line above} 360 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1600 0 0 {name=CIckt model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1570 0 0 {name=l249 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 640 1630 0 0 {name=l250 sig_type=std_logic lab=ackt}
T {about 50 fF, large against the first stage's gate} 680 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 1600 0 0 {name=RFckt L=9.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1570 0 0 {name=l251 sig_type=std_logic lab=ackt}
C {devices/lab_pin.sym} 960 1630 0 0 {name=l252 sig_type=std_logic lab=mckt}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l253 sig_type=std_logic lab=vss}
T {about 66 kOhm: the first stage biases itself at its own threshold, so it switches at the mean of a clock whose swing the loads shrink} 1000 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1600 0 0 {name=MP1ckt W=1.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l255 sig_type=std_logic lab=ackt}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l256 sig_type=std_logic lab=mckt}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l257 sig_type=std_logic lab=vdd}
T {first stage, light: its delay follows the slope of ck, which adds to the range} 1320 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MN1ckt W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l258 sig_type=std_logic lab=mckt}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l259 sig_type=std_logic lab=ackt}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l260 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l261 sig_type=std_logic lab=vss}
T {first stage pull-down} 1640 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1600 0 0 {name=MP2ckt W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l262 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l263 sig_type=std_logic lab=mckt}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l264 sig_type=std_logic lab=dckt}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l265 sig_type=std_logic lab=vdd}
T {divider clock driver, two 3 um fingers} 1960 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1600 0 0 {name=MN2ckt W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1570 0 1 {name=l266 sig_type=std_logic lab=dckt}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l267 sig_type=std_logic lab=mckt}
C {devices/lab_pin.sym} 2260 1630 0 1 {name=l268 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 1600 0 1 {name=l269 sig_type=std_logic lab=vss}
T {divider clock driver pull-down} 2280 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1800 0 0 {name=Rckt L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l270 sig_type=std_logic lab=dckt}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l271 sig_type=std_logic lab=ckt}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l272 sig_type=std_logic lab=vss}
T {about 3 kOhm: with CO and the divider's input, slow sine-like edges; with 30 ps edges the divider stopped dividing at the ends of the range} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1800 0 0 {name=COckt model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l273 sig_type=std_logic lab=ckt}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l274 sig_type=std_logic lab=vss}
T {about 25 fF, so the edge rate depends little on the divider's own input capacitance} 360 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1800 0 0 {name=Cckt value=8f m=1}
C {devices/lab_pin.sym} 640 1770 0 0 {name=l275 sig_type=std_logic lab=ckt}
C {devices/lab_pin.sym} 640 1830 0 0 {name=l276 sig_type=std_logic lab=vss}
T {wire estimate, ckt to the divider} 680 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1800 0 0 {name=CIckbt model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1770 0 0 {name=l277 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 960 1830 0 0 {name=l278 sig_type=std_logic lab=ackbt}
T {about 50 fF, large against the first stage's gate} 1000 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1280 1800 0 0 {name=RFckbt L=9.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 1770 0 0 {name=l279 sig_type=std_logic lab=ackbt}
C {devices/lab_pin.sym} 1280 1830 0 0 {name=l280 sig_type=std_logic lab=mckbt}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l281 sig_type=std_logic lab=vss}
T {about 66 kOhm: the first stage biases itself at its own threshold, so it switches at the mean of a clock whose swing the loads shrink} 1320 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MP1ckbt W=1.18 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l282 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l283 sig_type=std_logic lab=ackbt}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l284 sig_type=std_logic lab=mckbt}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l285 sig_type=std_logic lab=vdd}
T {a sixth weaker than the ck side: ckb has about 46 % duty against 50 % for ck, and the self-biased stages align pulse centres, so equal stages would leave code 128 about 25 ps early} 1640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1800 0 0 {name=MN1ckbt W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1770 0 1 {name=l286 sig_type=std_logic lab=mckbt}
C {devices/lab_pin.sym} 1900 1800 0 0 {name=l287 sig_type=std_logic lab=ackbt}
C {devices/lab_pin.sym} 1940 1830 0 1 {name=l288 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 1800 0 1 {name=l289 sig_type=std_logic lab=vss}
T {first stage pull-down, ckb side} 1960 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1800 0 0 {name=MP2ckbt W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1770 0 1 {name=l290 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l291 sig_type=std_logic lab=mckbt}
C {devices/lab_pin.sym} 2260 1830 0 1 {name=l292 sig_type=std_logic lab=dckbt}
C {devices/lab_pin.sym} 2260 1800 0 1 {name=l293 sig_type=std_logic lab=vdd}
T {divider clock driver, two 3 um fingers} 2280 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MN2ckbt W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l294 sig_type=std_logic lab=dckbt}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l295 sig_type=std_logic lab=mckbt}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l296 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l297 sig_type=std_logic lab=vss}
T {divider clock driver pull-down} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 2000 0 0 {name=Rckbt L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l298 sig_type=std_logic lab=dckbt}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l299 sig_type=std_logic lab=ckbt}
C {devices/lab_pin.sym} 300 2000 0 0 {name=l300 sig_type=std_logic lab=vss}
T {about 3 kOhm: with CO and the divider's input, slow sine-like edges; with 30 ps edges the divider stopped dividing at the ends of the range} 360 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 2000 0 0 {name=COckbt model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1970 0 0 {name=l301 sig_type=std_logic lab=ckbt}
C {devices/lab_pin.sym} 640 2030 0 0 {name=l302 sig_type=std_logic lab=vss}
T {about 25 fF, so the edge rate depends little on the divider's own input capacitance} 680 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 2000 0 0 {name=Cckbt value=8f m=1}
C {devices/lab_pin.sym} 960 1970 0 0 {name=l303 sig_type=std_logic lab=ckbt}
C {devices/lab_pin.sym} 960 2030 0 0 {name=l304 sig_type=std_logic lab=vss}
T {wire estimate, ckbt to the divider} 1000 2040 0 0 0.2 0.2 {}
T {Unit loads are single-finger 0.42/0.36 nMOS: at this length their charge below and above mid-swing is nearly the same per micron at every width, which keeps the step even across the carries. Several fingers of 0.42 are avoided, because the kit models give them far less charge per finger.} -400 -200 0 0 0.25 0.25 {}
T {A higher code loads ck more and ckb less, which delays ckt against ckbt and makes Q lag I less. Code 128 is neutral.} -400 -160 0 0 0.25 0.25 {}
