v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=i}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=q}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=chop}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=x}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=xb}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNc0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {static control, minimum size} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MPc0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {static control, minimum size} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNp0 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input swap, i into path a with chop low} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPp0 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {input swap, i into path a with chop low} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNp1 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {input swap, q into path a with chop high} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPp1 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l21 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l23 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {input swap, q into path a with chop high} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MNp2 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l25 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l27 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {input swap, q into path b with chop low} 1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MPp2 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l31 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {input swap, q into path b with chop low} 2280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNp3 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {input swap, i into path b with chop high} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=MPp3 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l37 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 300 200 0 0 {name=l38 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 340 170 0 1 {name=l39 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 340 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {input swap, i into path b with chop high} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MNa0 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l41 sig_type=std_logic lab=aa}
C {devices/lab_pin.sym} 620 200 0 0 {name=l42 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 660 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {input inverter of the true phase, same in both paths} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MPa0 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l45 sig_type=std_logic lab=aa}
C {devices/lab_pin.sym} 940 200 0 0 {name=l46 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 980 170 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {input inverter of the true phase, same in both paths} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=MNa1 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l49 sig_type=std_logic lab=abuf}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l50 sig_type=std_logic lab=aa}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {true phase driver} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPa1 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l53 sig_type=std_logic lab=abuf}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l54 sig_type=std_logic lab=aa}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {true phase driver} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MNa2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l57 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l58 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {complement from the input in one stage, weaker so the pair below can hold it back} 1960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 200 0 0 {name=MPa2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l61 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l62 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {complement from the input in one stage, weaker so the pair below can hold it back} 2280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNa3 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l65 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=abuf}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {cross-coupled pair, true and complement cross together} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=MPa3 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 430 0 1 {name=l69 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 300 400 0 0 {name=l70 sig_type=std_logic lab=abuf}
C {devices/lab_pin.sym} 340 370 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 400 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {cross-coupled pair, true and complement cross together} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MNa4 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l73 sig_type=std_logic lab=abuf}
C {devices/lab_pin.sym} 620 400 0 0 {name=l74 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 660 430 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 400 0 1 {name=l76 sig_type=std_logic lab=vss}
T {cross-coupled pair, true and complement cross together} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=MPa4 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 430 0 1 {name=l77 sig_type=std_logic lab=abuf}
C {devices/lab_pin.sym} 940 400 0 0 {name=l78 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 980 370 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {cross-coupled pair, true and complement cross together} 1000 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=MNb0 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l81 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l82 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l84 sig_type=std_logic lab=vss}
T {input inverter of the true phase, same in both paths} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPb0 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l85 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l86 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {input inverter of the true phase, same in both paths} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=MNb1 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l89 sig_type=std_logic lab=bbuf}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l90 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {true phase driver} 1960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 400 0 0 {name=MPb1 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 430 0 1 {name=l93 sig_type=std_logic lab=bbuf}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l94 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 2260 370 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 400 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {true phase driver} 2280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNb2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l97 sig_type=std_logic lab=bbar}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 sig_type=std_logic lab=vss}
T {complement from the input in one stage, weaker so the pair below can hold it back} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 600 0 0 {name=MPb2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 1 {name=l101 sig_type=std_logic lab=bbar}
C {devices/lab_pin.sym} 300 600 0 0 {name=l102 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 340 570 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 600 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {complement from the input in one stage, weaker so the pair below can hold it back} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MNb3 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l105 sig_type=std_logic lab=bbar}
C {devices/lab_pin.sym} 620 600 0 0 {name=l106 sig_type=std_logic lab=bbuf}
C {devices/lab_pin.sym} 660 630 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 600 0 1 {name=l108 sig_type=std_logic lab=vss}
T {cross-coupled pair, true and complement cross together} 680 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=MPb3 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 1 {name=l109 sig_type=std_logic lab=bbar}
C {devices/lab_pin.sym} 940 600 0 0 {name=l110 sig_type=std_logic lab=bbuf}
C {devices/lab_pin.sym} 980 570 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 600 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {cross-coupled pair, true and complement cross together} 1000 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=MNb4 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l113 sig_type=std_logic lab=bbuf}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l114 sig_type=std_logic lab=bbar}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l116 sig_type=std_logic lab=vss}
T {cross-coupled pair, true and complement cross together} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPb4 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l117 sig_type=std_logic lab=bbuf}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l118 sig_type=std_logic lab=bbar}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {cross-coupled pair, true and complement cross together} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 600 0 0 {name=MNs0 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l121 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l122 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l123 sig_type=std_logic lab=bbuf}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l124 sig_type=std_logic lab=vss}
T {phase swap, path b true with chop low} 1960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 600 0 0 {name=MPs0 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 630 0 1 {name=l125 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l126 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 2260 570 0 1 {name=l127 sig_type=std_logic lab=bbuf}
C {devices/lab_pin.sym} 2260 600 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {phase swap, path b true with chop low} 2280 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNs1 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l129 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 20 830 0 1 {name=l131 sig_type=std_logic lab=bbar}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 sig_type=std_logic lab=vss}
T {phase swap, path b complement as true with chop high} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 800 0 0 {name=MPs1 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 830 0 1 {name=l133 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 300 800 0 0 {name=l134 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 340 770 0 1 {name=l135 sig_type=std_logic lab=bbar}
C {devices/lab_pin.sym} 340 800 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {phase swap, path b complement as true with chop high} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 800 0 0 {name=MNs2 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 770 0 1 {name=l137 sig_type=std_logic lab=bc}
C {devices/lab_pin.sym} 620 800 0 0 {name=l138 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 660 830 0 1 {name=l139 sig_type=std_logic lab=bbar}
C {devices/lab_pin.sym} 660 800 0 1 {name=l140 sig_type=std_logic lab=vss}
T {phase swap, path b complement with chop low} 680 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 800 0 0 {name=MPs2 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 830 0 1 {name=l141 sig_type=std_logic lab=bc}
C {devices/lab_pin.sym} 940 800 0 0 {name=l142 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 980 770 0 1 {name=l143 sig_type=std_logic lab=bbar}
C {devices/lab_pin.sym} 980 800 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {phase swap, path b complement with chop low} 1000 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 800 0 0 {name=MNs3 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l145 sig_type=std_logic lab=bc}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l146 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l147 sig_type=std_logic lab=bbuf}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l148 sig_type=std_logic lab=vss}
T {phase swap, path b true as complement with chop high} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MPs3 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l149 sig_type=std_logic lab=bc}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l150 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l151 sig_type=std_logic lab=bbuf}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {phase swap, path b true as complement with chop high} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 800 0 0 {name=MNs4 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l153 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l155 sig_type=std_logic lab=abuf}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l156 sig_type=std_logic lab=vss}
T {phase swap, always on, matches the swap in path b} 1960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 800 0 0 {name=MPs4 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 830 0 1 {name=l157 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 770 0 1 {name=l159 sig_type=std_logic lab=abuf}
C {devices/lab_pin.sym} 2260 800 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {phase swap, always on, matches the swap in path b} 2280 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNs5 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l161 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l163 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l164 sig_type=std_logic lab=vss}
T {phase swap, always off, loads at as the idle swap gate loads bt} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1000 0 0 {name=MPs5 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l165 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 970 0 1 {name=l167 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {phase swap, always off, loads at as the idle swap gate loads bt} 360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1000 0 0 {name=MNs6 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 970 0 1 {name=l169 sig_type=std_logic lab=ac}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l171 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l172 sig_type=std_logic lab=vss}
T {phase swap, always on, matches the swap in path b} 680 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1000 0 0 {name=MPs6 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l173 sig_type=std_logic lab=ac}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 970 0 1 {name=l175 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {phase swap, always on, matches the swap in path b} 1000 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1000 0 0 {name=MNs7 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l177 sig_type=std_logic lab=ac}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l179 sig_type=std_logic lab=abuf}
C {devices/lab_pin.sym} 1300 1000 0 1 {name=l180 sig_type=std_logic lab=vss}
T {phase swap, always off, loads ac as the idle swap gate loads bc} 1320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MPs7 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l181 sig_type=std_logic lab=ac}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l183 sig_type=std_logic lab=abuf}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {phase swap, always off, loads ac as the idle swap gate loads bc} 1640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1000 0 0 {name=MNx0 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l185 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l186 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l187 sig_type=std_logic lab=nx0}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l188 sig_type=std_logic lab=vss}
T {stacked pair, twice minimum for matching; it only charges the filter input} 1960 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1000 0 0 {name=MNx1 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 970 0 1 {name=l189 sig_type=std_logic lab=nx0}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l190 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 2260 1030 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 1000 0 1 {name=l192 sig_type=std_logic lab=vss}
T {stacked pair, twice minimum for matching; it only charges the filter input} 2280 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNx2 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l193 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l194 sig_type=std_logic lab=ac}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l195 sig_type=std_logic lab=nx1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l196 sig_type=std_logic lab=vss}
T {stacked pair, twice minimum for matching; it only charges the filter input} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1200 0 0 {name=MNx3 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l197 sig_type=std_logic lab=nx1}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l198 sig_type=std_logic lab=bc}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l200 sig_type=std_logic lab=vss}
T {stacked pair, twice minimum for matching; it only charges the filter input} 360 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1200 0 0 {name=MPx0 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l201 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l202 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l203 sig_type=std_logic lab=px0}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 680 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1200 0 0 {name=MPx1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l205 sig_type=std_logic lab=px0}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l206 sig_type=std_logic lab=bc}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 1000 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1200 0 0 {name=MPx2 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l209 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l210 sig_type=std_logic lab=ac}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l211 sig_type=std_logic lab=px1}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 1320 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MPx3 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l213 sig_type=std_logic lab=px1}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l214 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1200 0 0 {name=MNn0 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l217 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l218 sig_type=std_logic lab=bc}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l219 sig_type=std_logic lab=nn0}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l220 sig_type=std_logic lab=vss}
T {stacked pair, twice minimum for matching; it only charges the filter input} 1960 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1200 0 0 {name=MNn1 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1170 0 1 {name=l221 sig_type=std_logic lab=nn0}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l222 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 2260 1230 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 1200 0 1 {name=l224 sig_type=std_logic lab=vss}
T {stacked pair, twice minimum for matching; it only charges the filter input} 2280 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNn2 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l225 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l226 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l227 sig_type=std_logic lab=nn1}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l228 sig_type=std_logic lab=vss}
T {stacked pair, twice minimum for matching; it only charges the filter input} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1400 0 0 {name=MNn3 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l229 sig_type=std_logic lab=nn1}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l230 sig_type=std_logic lab=ac}
C {devices/lab_pin.sym} 340 1430 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l232 sig_type=std_logic lab=vss}
T {stacked pair, twice minimum for matching; it only charges the filter input} 360 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1400 0 0 {name=MPn0 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l233 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l234 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l235 sig_type=std_logic lab=pn0}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 680 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1400 0 0 {name=MPn1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l237 sig_type=std_logic lab=pn0}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l238 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 1000 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1400 0 0 {name=MPn2 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l241 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l242 sig_type=std_logic lab=bc}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l243 sig_type=std_logic lab=pn1}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 1320 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MPn3 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l245 sig_type=std_logic lab=pn1}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l246 sig_type=std_logic lab=ac}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1920 1400 0 0 {name=Rx L=5.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 1370 0 0 {name=l249 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} 1920 1430 0 0 {name=l250 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l251 sig_type=std_logic lab=vss}
T {42 kOhm, about 45 kOhm with the gate, so tau is near 100 ns on 2 pF} 1960 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2240 1400 0 0 {name=Rxb L=5.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 1370 0 0 {name=l252 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} 2240 1430 0 0 {name=l253 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2220 1400 0 0 {name=l254 sig_type=std_logic lab=vss}
T {42 kOhm, about 45 kOhm with the gate, so tau is near 100 ns on 2 pF} 2280 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=Cx model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l255 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l256 sig_type=std_logic lab=vss}
T {2 pF in 1000 um2, ripple at 1.2 GHz about 4 mV peak to peak} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1600 0 0 {name=Cxb model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l257 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l258 sig_type=std_logic lab=vss}
T {2 pF in 1000 um2, ripple at 1.2 GHz about 4 mV peak to peak} 360 1640 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1600 0 0 {name=Cwire_i value=2f m=1}
C {devices/lab_pin.sym} 640 1570 0 0 {name=l259 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 640 1630 0 0 {name=l260 sig_type=std_logic lab=vss}
T {wire estimate} 680 1640 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1600 0 0 {name=Cwire_q value=2f m=1}
C {devices/lab_pin.sym} 960 1570 0 0 {name=l261 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 960 1630 0 0 {name=l262 sig_type=std_logic lab=vss}
T {wire estimate} 1000 1640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1600 0 0 {name=Cwire_pa value=1f m=1}
C {devices/lab_pin.sym} 1280 1570 0 0 {name=l263 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1280 1630 0 0 {name=l264 sig_type=std_logic lab=vss}
T {wire estimate} 1320 1640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1600 0 0 {name=Cwire_pb value=1f m=1}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l265 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1600 1630 0 0 {name=l266 sig_type=std_logic lab=vss}
T {wire estimate} 1640 1640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 1600 0 0 {name=Cwire_xor_out value=1f m=1}
C {devices/lab_pin.sym} 1920 1570 0 0 {name=l267 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} 1920 1630 0 0 {name=l268 sig_type=std_logic lab=vss}
T {wire estimate} 1960 1640 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 1600 0 0 {name=Cwire_xnor_out value=1f m=1}
C {devices/lab_pin.sym} 2240 1570 0 0 {name=l269 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} 2240 1630 0 0 {name=l270 sig_type=std_logic lab=vss}
T {wire estimate} 2280 1640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=Cwire_at value=1f m=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l271 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l272 sig_type=std_logic lab=vss}
T {wire estimate} 40 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1800 0 0 {name=Cwire_ac value=1f m=1}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l273 sig_type=std_logic lab=ac}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l274 sig_type=std_logic lab=vss}
T {wire estimate} 360 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1800 0 0 {name=Cwire_bt value=1f m=1}
C {devices/lab_pin.sym} 640 1770 0 0 {name=l275 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 640 1830 0 0 {name=l276 sig_type=std_logic lab=vss}
T {wire estimate} 680 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1800 0 0 {name=Cwire_bc value=1f m=1}
C {devices/lab_pin.sym} 960 1770 0 0 {name=l277 sig_type=std_logic lab=bc}
C {devices/lab_pin.sym} 960 1830 0 0 {name=l278 sig_type=std_logic lab=vss}
T {wire estimate} 1000 1840 0 0 0.2 0.2 {}
T {With chop high, i and q trade paths and path b's true and complement trade places, so the XOR gate computes the XNOR of i and q and the logic inverts the decision.} -400 -160 0 0 0.25 0.25 {}
T {The signal then reverses against the mismatch of the two paths, the gates, the filters and the comparator, so all of these cancel in the mean of the two searches.} -400 -120 0 0 0.25 0.25 {}
