v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=i}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ib}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=q}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=qb}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=out_i}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=out_q}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=fbtap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cini model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ai}
T {about 20 fF, about three times the first gate, on each of the four divider outputs alike. 34 fF left the divider in its common-mode state with full-swing clocks at fs} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 0 0 0 {name=Rbiasi L=18 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=ai}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=vss}
T {about 130 kOhm self-bias, so the stage switches at the mean of its input and settles in about 3 ns. At 66 kOhm the current fed back through it upset the divider at 0.4 to 1.0 GHz} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNi0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l6 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l7 sig_type=std_logic lab=ai}
C {devices/lab_pin.sym} 660 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {first stage, the same on all four divider outputs} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPi0 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l11 sig_type=std_logic lab=ai}
C {devices/lab_pin.sym} 980 30 0 1 {name=l12 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 980 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {first stage, the same on all four divider outputs} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNi1 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l14 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l15 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {second stage, 2.5 um where it was 3.5 um. Its pull-down carries the pin's falling edge, which led the rising one by 21 ps at ss, 1.71 V and -40 C. Narrowing it moves rise against fall by about -9 ps and, unlike a wider pMOS, takes gate off the first stage, whose load the divider feels through the coupling capacitor} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPi1 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l20 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {fanout of about 3.5} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MNi2 W=6 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l22 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l23 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l25 sig_type=std_logic lab=vss}
T {pre-driver, fanout of about 4.5, so its own rise and fall difference offsets part of the driver's over the corners} 1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MPi2 W=17 L=0.15 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l27 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l28 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {pre-driver, fanout of about 4.5, so its own rise and fall difference offsets part of the driver's over the corners} 2280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Cinib model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l30 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 230 0 0 {name=l31 sig_type=std_logic lab=aib}
T {about 20 fF, about three times the first gate, on each of the four divider outputs alike. 34 fF left the divider in its common-mode state with full-swing clocks at fs} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 200 0 0 {name=Rbiasib L=18 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l32 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l33 sig_type=std_logic lab=aib}
C {devices/lab_pin.sym} 300 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {about 130 kOhm self-bias, so the stage switches at the mean of its input and settles in about 3 ns. At 66 kOhm the current fed back through it upset the divider at 0.4 to 1.0 GHz} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MNib0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l35 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=aib}
C {devices/lab_pin.sym} 660 230 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 200 0 1 {name=l38 sig_type=std_logic lab=vss}
T {first stage, the same on all four divider outputs} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MPib0 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 200 0 0 {name=l40 sig_type=std_logic lab=aib}
C {devices/lab_pin.sym} 980 230 0 1 {name=l41 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 980 200 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {first stage, the same on all four divider outputs} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=MNib1 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l43 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l44 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l46 sig_type=std_logic lab=vss}
T {second stage, 2.5 um where it was 3.5 um. Its pull-down carries the pin's falling edge, which led the rising one by 21 ps at ss, 1.71 V and -40 C. Narrowing it moves rise against fall by about -9 ps and, unlike a wider pMOS, takes gate off the first stage, whose load the divider feels through the coupling capacitor} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPib1 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l48 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l49 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {fanout of about 3.5} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MNib2 W=6 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l51 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l52 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l54 sig_type=std_logic lab=vss}
T {pre-driver, fanout of about 4.5, so its own rise and fall difference offsets part of the driver's over the corners} 1960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 200 0 0 {name=MPib2 W=17 L=0.15 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l56 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l57 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {pre-driver, fanout of about 4.5, so its own rise and fall difference offsets part of the driver's over the corners} 2280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Cinq model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l59 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 0 430 0 0 {name=l60 sig_type=std_logic lab=aq}
T {about 20 fF, about three times the first gate, on each of the four divider outputs alike. 34 fF left the divider in its common-mode state with full-swing clocks at fs} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 400 0 0 {name=Rbiasq L=18 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l61 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 320 430 0 0 {name=l62 sig_type=std_logic lab=aq}
C {devices/lab_pin.sym} 300 400 0 0 {name=l63 sig_type=std_logic lab=vss}
T {about 130 kOhm self-bias, so the stage switches at the mean of its input and settles in about 3 ns. At 66 kOhm the current fed back through it upset the divider at 0.4 to 1.0 GHz} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MNq0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l64 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 620 400 0 0 {name=l65 sig_type=std_logic lab=aq}
C {devices/lab_pin.sym} 660 430 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 400 0 1 {name=l67 sig_type=std_logic lab=vss}
T {first stage, the same on all four divider outputs} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=MPq0 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 400 0 0 {name=l69 sig_type=std_logic lab=aq}
C {devices/lab_pin.sym} 980 430 0 1 {name=l70 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 980 400 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {first stage, the same on all four divider outputs} 1000 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=MNq1 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l72 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l73 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l75 sig_type=std_logic lab=vss}
T {second stage, 2.5 um where it was 3.5 um. Its pull-down carries the pin's falling edge, which led the rising one by 21 ps at ss, 1.71 V and -40 C. Narrowing it moves rise against fall by about -9 ps and, unlike a wider pMOS, takes gate off the first stage, whose load the divider feels through the coupling capacitor} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPq1 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l77 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l78 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {fanout of about 3.5} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=MNq2 W=6 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l80 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l81 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l83 sig_type=std_logic lab=vss}
T {pre-driver, fanout of about 4.5, so its own rise and fall difference offsets part of the driver's over the corners} 1960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 400 0 0 {name=MPq2 W=17 L=0.15 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 370 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l85 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2260 430 0 1 {name=l86 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2260 400 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {pre-driver, fanout of about 4.5, so its own rise and fall difference offsets part of the driver's over the corners} 2280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Cinqb model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l88 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 0 630 0 0 {name=l89 sig_type=std_logic lab=aqb}
T {about 20 fF, about three times the first gate, on each of the four divider outputs alike. 34 fF left the divider in its common-mode state with full-swing clocks at fs} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 600 0 0 {name=Rbiasqb L=18 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l90 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 320 630 0 0 {name=l91 sig_type=std_logic lab=aqb}
C {devices/lab_pin.sym} 300 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {about 130 kOhm self-bias, so the stage switches at the mean of its input and settles in about 3 ns. At 66 kOhm the current fed back through it upset the divider at 0.4 to 1.0 GHz} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MNqb0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l93 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 620 600 0 0 {name=l94 sig_type=std_logic lab=aqb}
C {devices/lab_pin.sym} 660 630 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 600 0 1 {name=l96 sig_type=std_logic lab=vss}
T {first stage, the same on all four divider outputs} 680 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=MPqb0 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 600 0 0 {name=l98 sig_type=std_logic lab=aqb}
C {devices/lab_pin.sym} 980 630 0 1 {name=l99 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 980 600 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {first stage, the same on all four divider outputs} 1000 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=MNqb1 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l101 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l102 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l104 sig_type=std_logic lab=vss}
T {second stage, 2.5 um where it was 3.5 um. Its pull-down carries the pin's falling edge, which led the rising one by 21 ps at ss, 1.71 V and -40 C. Narrowing it moves rise against fall by about -9 ps and, unlike a wider pMOS, takes gate off the first stage, whose load the divider feels through the coupling capacitor} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPqb1 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l106 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l107 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {fanout of about 3.5} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 600 0 0 {name=MNqb2 W=6 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l109 sig_type=std_logic lab=qb3}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l110 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l112 sig_type=std_logic lab=vss}
T {pre-driver, fanout of about 4.5, so its own rise and fall difference offsets part of the driver's over the corners} 1960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 600 0 0 {name=MPqb2 W=17 L=0.15 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 570 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l114 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 2260 630 0 1 {name=l115 sig_type=std_logic lab=qb3}
C {devices/lab_pin.sym} 2260 600 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {pre-driver, fanout of about 4.5, so its own rise and fall difference offsets part of the driver's over the corners} 2280 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNci2 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l117 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l118 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 20 830 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l120 sig_type=std_logic lab=vss}
T {coupler of about 0.8 of the second stage, so each pair switches together, midway between the crossings of its two first stages} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 800 0 0 {name=MPci2 W=8 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 770 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 800 0 0 {name=l122 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 340 830 0 1 {name=l123 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 340 800 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {coupler of about 0.8 of the second stage, so each pair switches together, midway between the crossings of its two first stages} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 800 0 0 {name=MNcib2 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 770 0 1 {name=l125 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 620 800 0 0 {name=l126 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 660 830 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 800 0 1 {name=l128 sig_type=std_logic lab=vss}
T {coupler of about 0.8 of the second stage, so each pair switches together, midway between the crossings of its two first stages} 680 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 800 0 0 {name=MPcib2 W=8 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 800 0 0 {name=l130 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 980 830 0 1 {name=l131 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 980 800 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {coupler of about 0.8 of the second stage, so each pair switches together, midway between the crossings of its two first stages} 1000 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 800 0 0 {name=MNcq2 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l133 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l134 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l136 sig_type=std_logic lab=vss}
T {coupler of about 0.8 of the second stage, so each pair switches together, midway between the crossings of its two first stages} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MPcq2 W=8 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l138 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l139 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {coupler of about 0.8 of the second stage, so each pair switches together, midway between the crossings of its two first stages} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 800 0 0 {name=MNcqb2 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l141 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l142 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l144 sig_type=std_logic lab=vss}
T {coupler of about 0.8 of the second stage, so each pair switches together, midway between the crossings of its two first stages} 1960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 800 0 0 {name=MPcqb2 W=8 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 770 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l146 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 2260 830 0 1 {name=l147 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2260 800 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {coupler of about 0.8 of the second stage, so each pair switches together, midway between the crossings of its two first stages} 2280 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNi3 W=30 L=0.15 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l149 sig_type=std_logic lab=out_i}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l150 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l152 sig_type=std_logic lab=vss}
T {drives 1 pF of spine, nMOS width set for equal rise and fall delays from the crossing to the pin} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1000 0 0 {name=MPi3 W=74 L=0.15 nf=37 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 970 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l154 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l155 sig_type=std_logic lab=out_i}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {drives 1 pF of spine, nMOS width set for equal rise and fall delays from the crossing to the pin} 360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1000 0 0 {name=MNq3 W=30 L=0.15 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 970 0 1 {name=l157 sig_type=std_logic lab=out_q}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l158 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l160 sig_type=std_logic lab=vss}
T {drives 1 pF of spine, nMOS width set for equal rise and fall delays from the crossing to the pin} 680 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1000 0 0 {name=MPq3 W=74 L=0.15 nf=37 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l162 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l163 sig_type=std_logic lab=out_q}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {drives 1 pF of spine, nMOS width set for equal rise and fall delays from the crossing to the pin} 1000 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1000 0 0 {name=MNdib W=30 L=0.15 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l166 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1000 0 1 {name=l168 sig_type=std_logic lab=vss}
T {dummy of the driver's nMOS gate, so the complementary pre-driver is loaded like the true one} 1320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MPdib W=74 L=0.15 nf=37 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l170 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {dummy of the driver's pMOS gate, so the complementary pre-driver is loaded like the true one} 1640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1000 0 0 {name=MNdqb W=30 L=0.15 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l174 sig_type=std_logic lab=qb3}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l176 sig_type=std_logic lab=vss}
T {dummy of the driver's nMOS gate, so the complementary pre-driver is loaded like the true one} 1960 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1000 0 0 {name=MPdqb W=74 L=0.15 nf=37 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 970 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l178 sig_type=std_logic lab=qb3}
C {devices/lab_pin.sym} 2260 1030 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 1000 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {dummy of the driver's pMOS gate, so the complementary pre-driver is loaded like the true one} 2280 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNtapi W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l181 sig_type=std_logic lab=fbtap}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l182 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l184 sig_type=std_logic lab=vss}
T {tap inverter, fbdiv clock on I and a matched dummy on the other three chains} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1200 0 0 {name=MPtapi W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l186 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l187 sig_type=std_logic lab=fbtap}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {tap inverter, fbdiv clock on I and a matched dummy on the other three chains} 360 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=MNtapib W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l189 sig_type=std_logic lab=tapib}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l190 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l192 sig_type=std_logic lab=vss}
T {tap inverter, fbdiv clock on I and a matched dummy on the other three chains} 680 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1200 0 0 {name=MPtapib W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l194 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l195 sig_type=std_logic lab=tapib}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {tap inverter, fbdiv clock on I and a matched dummy on the other three chains} 1000 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1200 0 0 {name=Ctapib value=10f m=1}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l197 sig_type=std_logic lab=tapib}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l198 sig_type=std_logic lab=vss}
T {estimate of the fbdiv clock load and its wire, on the dummy tap} 1320 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNtapq W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l199 sig_type=std_logic lab=tapq}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l200 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l202 sig_type=std_logic lab=vss}
T {tap inverter, fbdiv clock on I and a matched dummy on the other three chains} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1200 0 0 {name=MPtapq W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l204 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l205 sig_type=std_logic lab=tapq}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l206 sig_type=std_logic lab=vdd}
T {tap inverter, fbdiv clock on I and a matched dummy on the other three chains} 1960 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 1200 0 0 {name=Ctapq value=10f m=1}
C {devices/lab_pin.sym} 2240 1170 0 0 {name=l207 sig_type=std_logic lab=tapq}
C {devices/lab_pin.sym} 2240 1230 0 0 {name=l208 sig_type=std_logic lab=vss}
T {estimate of the fbdiv clock load and its wire, on the dummy tap} 2280 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNtapqb W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l209 sig_type=std_logic lab=tapqb}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l210 sig_type=std_logic lab=qb3}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l212 sig_type=std_logic lab=vss}
T {tap inverter, fbdiv clock on I and a matched dummy on the other three chains} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1400 0 0 {name=MPtapqb W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l214 sig_type=std_logic lab=qb3}
C {devices/lab_pin.sym} 340 1430 0 1 {name=l215 sig_type=std_logic lab=tapqb}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {tap inverter, fbdiv clock on I and a matched dummy on the other three chains} 360 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1400 0 0 {name=Ctapqb value=10f m=1}
C {devices/lab_pin.sym} 640 1370 0 0 {name=l217 sig_type=std_logic lab=tapqb}
C {devices/lab_pin.sym} 640 1430 0 0 {name=l218 sig_type=std_logic lab=vss}
T {estimate of the fbdiv clock load and its wire, on the dummy tap} 680 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1400 0 0 {name=Cwire_i3 value=2f m=1}
C {devices/lab_pin.sym} 960 1370 0 0 {name=l219 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l220 sig_type=std_logic lab=vss}
T {wire estimate} 1000 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1400 0 0 {name=Cwire_ib3 value=2f m=1}
C {devices/lab_pin.sym} 1280 1370 0 0 {name=l221 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 1280 1430 0 0 {name=l222 sig_type=std_logic lab=vss}
T {wire estimate} 1320 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1400 0 0 {name=Cwire_q3 value=2f m=1}
C {devices/lab_pin.sym} 1600 1370 0 0 {name=l223 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1600 1430 0 0 {name=l224 sig_type=std_logic lab=vss}
T {wire estimate} 1640 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 1400 0 0 {name=Cwire_qb3 value=2f m=1}
C {devices/lab_pin.sym} 1920 1370 0 0 {name=l225 sig_type=std_logic lab=qb3}
C {devices/lab_pin.sym} 1920 1430 0 0 {name=l226 sig_type=std_logic lab=vss}
T {wire estimate} 1960 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 1400 0 0 {name=Cwire_out_i value=5f m=1}
C {devices/lab_pin.sym} 2240 1370 0 0 {name=l227 sig_type=std_logic lab=out_i}
C {devices/lab_pin.sym} 2240 1430 0 0 {name=l228 sig_type=std_logic lab=vss}
T {wire estimate} 2280 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1600 0 0 {name=Cwire_out_q value=5f m=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l229 sig_type=std_logic lab=out_q}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l230 sig_type=std_logic lab=vss}
T {wire estimate} 40 1640 0 0 0.2 0.2 {}
T {Each pin switches at the crossing of a divider output and its complement. All four outputs are AC coupled into self-biased inverters, and a pair of inverters couples each true chain to its complement after the second stage. A coupler on the first stage would hold the pair against the small swing that the divider gives at 1.5 GHz. Only I and Q drive the spine, and the complementary pre-drivers end in a dummy of the driver's gates.} -400 -160 0 0 0.25 0.25 {}
