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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNi0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibar}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {smallest inverter, a few fF on the output pin, same on i and q} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MPi0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=ibar}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {smallest inverter, a few fF on the output pin, same on i and q} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNi1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=ibuf}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=ibar}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drives the four XOR gates of its signal, same on i and q} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPi1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 sig_type=std_logic lab=ibuf}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=ibar}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {drives the four XOR gates of its signal, same on i and q} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNq0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=qbar}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {smallest inverter, a few fF on the output pin, same on i and q} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPq0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l21 sig_type=std_logic lab=qbar}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {smallest inverter, a few fF on the output pin, same on i and q} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MNq1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l25 sig_type=std_logic lab=qbuf}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=qbar}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {drives the four XOR gates of its signal, same on i and q} 1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MPq1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l29 sig_type=std_logic lab=qbuf}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=qbar}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {drives the four XOR gates of its signal, same on i and q} 2280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNx0 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=ibuf}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=nx0}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {stacked pair, small because it only charges the filter input} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MNx1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l37 sig_type=std_logic lab=nx0}
C {devices/lab_pin.sym} 300 200 0 0 {name=l38 sig_type=std_logic lab=qbuf}
C {devices/lab_pin.sym} 340 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {stacked pair, small because it only charges the filter input} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MNx2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l41 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} 620 200 0 0 {name=l42 sig_type=std_logic lab=ibar}
C {devices/lab_pin.sym} 660 230 0 1 {name=l43 sig_type=std_logic lab=nx1}
C {devices/lab_pin.sym} 660 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {stacked pair, small because it only charges the filter input} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MNx3 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l45 sig_type=std_logic lab=nx1}
C {devices/lab_pin.sym} 940 200 0 0 {name=l46 sig_type=std_logic lab=qbar}
C {devices/lab_pin.sym} 980 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {stacked pair, small because it only charges the filter input} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 200 0 0 {name=MPx0 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l49 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l50 sig_type=std_logic lab=ibuf}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l51 sig_type=std_logic lab=px0}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPx1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l53 sig_type=std_logic lab=px0}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l54 sig_type=std_logic lab=qbar}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 200 0 0 {name=MPx2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l57 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l58 sig_type=std_logic lab=ibar}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l59 sig_type=std_logic lab=px1}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 1960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 200 0 0 {name=MPx3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l61 sig_type=std_logic lab=px1}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l62 sig_type=std_logic lab=qbuf}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 2280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNn0 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l65 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=qbar}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 sig_type=std_logic lab=nn0}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {stacked pair, small because it only charges the filter input} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MNn1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l69 sig_type=std_logic lab=nn0}
C {devices/lab_pin.sym} 300 400 0 0 {name=l70 sig_type=std_logic lab=ibuf}
C {devices/lab_pin.sym} 340 430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {stacked pair, small because it only charges the filter input} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MNn2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l73 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} 620 400 0 0 {name=l74 sig_type=std_logic lab=qbuf}
C {devices/lab_pin.sym} 660 430 0 1 {name=l75 sig_type=std_logic lab=nn1}
C {devices/lab_pin.sym} 660 400 0 1 {name=l76 sig_type=std_logic lab=vss}
T {stacked pair, small because it only charges the filter input} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MNn3 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l77 sig_type=std_logic lab=nn1}
C {devices/lab_pin.sym} 940 400 0 0 {name=l78 sig_type=std_logic lab=ibar}
C {devices/lab_pin.sym} 980 430 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {stacked pair, small because it only charges the filter input} 1000 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 400 0 0 {name=MPn0 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l81 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l82 sig_type=std_logic lab=qbuf}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l83 sig_type=std_logic lab=pn0}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPn1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l85 sig_type=std_logic lab=pn0}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l86 sig_type=std_logic lab=ibuf}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 400 0 0 {name=MPn2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l89 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l90 sig_type=std_logic lab=qbar}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l91 sig_type=std_logic lab=pn1}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 1960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 400 0 0 {name=MPn3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 430 0 1 {name=l93 sig_type=std_logic lab=pn1}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l94 sig_type=std_logic lab=ibar}
C {devices/lab_pin.sym} 2260 370 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 400 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {stacked pair, three times the n width for equal edges} 2280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNc0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l97 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 sig_type=std_logic lab=vss}
T {static control, minimum size} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 600 0 0 {name=MPc0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 1 {name=l101 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 300 600 0 0 {name=l102 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 340 570 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 600 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {static control, minimum size} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MNs0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l105 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} 620 600 0 0 {name=l106 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 660 630 0 1 {name=l107 sig_type=std_logic lab=filter_x}
C {devices/lab_pin.sym} 660 600 0 1 {name=l108 sig_type=std_logic lab=vss}
T {chop swap, about 3 kOhm in series with the filter resistor} 680 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=MPs0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 1 {name=l109 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} 940 600 0 0 {name=l110 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 980 570 0 1 {name=l111 sig_type=std_logic lab=filter_x}
C {devices/lab_pin.sym} 980 600 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {chop swap, about 3 kOhm in series with the filter resistor} 1000 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=MNs1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l113 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l114 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l115 sig_type=std_logic lab=filter_xb}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l116 sig_type=std_logic lab=vss}
T {chop swap, about 3 kOhm in series with the filter resistor} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPs1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l117 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l118 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l119 sig_type=std_logic lab=filter_xb}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {chop swap, about 3 kOhm in series with the filter resistor} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 600 0 0 {name=MNs2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l121 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l122 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l123 sig_type=std_logic lab=filter_xb}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l124 sig_type=std_logic lab=vss}
T {chop swap, about 3 kOhm in series with the filter resistor} 1960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 600 0 0 {name=MPs2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 630 0 1 {name=l125 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l126 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 2260 570 0 1 {name=l127 sig_type=std_logic lab=filter_xb}
C {devices/lab_pin.sym} 2260 600 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {chop swap, about 3 kOhm in series with the filter resistor} 2280 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNs3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l129 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 20 830 0 1 {name=l131 sig_type=std_logic lab=filter_x}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 sig_type=std_logic lab=vss}
T {chop swap, about 3 kOhm in series with the filter resistor} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 800 0 0 {name=MPs3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 830 0 1 {name=l133 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} 300 800 0 0 {name=l134 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 340 770 0 1 {name=l135 sig_type=std_logic lab=filter_x}
C {devices/lab_pin.sym} 340 800 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {chop swap, about 3 kOhm in series with the filter resistor} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 800 0 0 {name=Rx L=5.3 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 770 0 0 {name=l137 sig_type=std_logic lab=filter_x}
C {devices/lab_pin.sym} 640 830 0 0 {name=l138 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 800 0 0 {name=l139 sig_type=std_logic lab=vss}
T {39 kOhm, about 50 kOhm with the gate and switch, so tau is near 100 ns on 2 pF} 680 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 800 0 0 {name=Rxb L=5.3 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 770 0 0 {name=l140 sig_type=std_logic lab=filter_xb}
C {devices/lab_pin.sym} 960 830 0 0 {name=l141 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 940 800 0 0 {name=l142 sig_type=std_logic lab=vss}
T {39 kOhm, about 50 kOhm with the gate and switch, so tau is near 100 ns on 2 pF} 1000 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 800 0 0 {name=Cx model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l143 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l144 sig_type=std_logic lab=vss}
T {2 pF in 1000 um2, ripple at 1.2 GHz about 4 mV peak to peak} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=Cxb model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l145 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l146 sig_type=std_logic lab=vss}
T {2 pF in 1000 um2, ripple at 1.2 GHz about 4 mV peak to peak} 1640 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 800 0 0 {name=Cwire_i value=2f m=1}
C {devices/lab_pin.sym} 1920 770 0 0 {name=l147 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 1920 830 0 0 {name=l148 sig_type=std_logic lab=vss}
T {wire estimate} 1960 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 800 0 0 {name=Cwire_q value=2f m=1}
C {devices/lab_pin.sym} 2240 770 0 0 {name=l149 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2240 830 0 0 {name=l150 sig_type=std_logic lab=vss}
T {wire estimate} 2280 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1000 0 0 {name=Cwire_xor value=1f m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l151 sig_type=std_logic lab=xor_out}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l152 sig_type=std_logic lab=vss}
T {wire estimate} 40 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1000 0 0 {name=Cwire_xnor value=1f m=1}
C {devices/lab_pin.sym} 320 970 0 0 {name=l153 sig_type=std_logic lab=xnor_out}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l154 sig_type=std_logic lab=vss}
T {wire estimate} 360 1040 0 0 0.2 0.2 {}
T {XOR puts i at the output end of every stack and XNOR puts q there, so each input sees every stack position once and the timing offsets cancel in x - xb.} -400 -160 0 0 0.25 0.25 {}
T {chop = 1 sends the XNOR to x and the XOR to xb. The filter and comparator offsets then reverse against the signal, and the logic inverts the decision.} -400 -120 0 0 0.25 0.25 {}
