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
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=i}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ib}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=q}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=qb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=Rref L=9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 66 kOhm at tt: about 16 uA of reference current, enough sensing current for 1.5 GHz at ss and -40 C} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=Mnd W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l4 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {tail bias diode, weak inversion at the reference current so the tails idle near threshold} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Mnm W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l8 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 660 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {copy of Mnd, gives the load bias diode the same current} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=Mpd W=12 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l12 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 940 0 0 0 {name=l13 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {load bias diode, wide so the loads idle near threshold} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=Cct1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l16 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l17 sig_type=std_logic lab=gt1}
T {about 100 fF, large against the tail gate, so the tail sees nearly the whole clock swing} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 0 0 0 {name=Rbt1 L=13.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l18 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l19 sig_type=std_logic lab=gt1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {about 100 kOhm, with Cct a corner near 16 MHz} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=Mct1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l21 sig_type=std_logic lab=gt1}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l22 sig_type=std_logic lab=gt1}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l23 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {clamps the tail gate one threshold above bn, so a full-swing clock cannot overdrive the tail} 1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 0 0 0 {name=Ccl1 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l25 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l26 sig_type=std_logic lab=gl1}
T {about 42 fF, passes about 60 % of the swing to the load gates, so the loads are modulated less than the tail} 2280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 200 0 0 {name=Rbl1 L=13.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l27 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 0 230 0 0 {name=l28 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l29 sig_type=std_logic lab=vss}
T {about 100 kOhm, with Ccl and the load gates a corner near 25 MHz} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=Mcl1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l30 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 300 200 0 0 {name=l31 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 340 170 0 1 {name=l32 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 340 200 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {clamps the load gate one threshold below bp, for the same reason} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=M1_1 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l34 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 620 200 0 0 {name=l35 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 660 230 0 1 {name=l36 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 660 200 0 1 {name=l37 sig_type=std_logic lab=vss}
T {input pair, sets sensing speed into the output load} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M2_1 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l38 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 940 200 0 0 {name=l39 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 980 230 0 1 {name=l40 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 980 200 0 1 {name=l41 sig_type=std_logic lab=vss}
T {input pair, sets sensing speed into the output load} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=Mb_1 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l42 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l43 sig_type=std_logic lab=gt1}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l45 sig_type=std_logic lab=vss}
T {tail, equal to Mnd, so it idles at the reference current and is cut off in the holding phase} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M3_1 W=7.2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l46 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l47 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {modulated load, 0.6 of Mpd: 1.2 times the idle half tail current, so the held outputs sit high and the XCPP is off} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 200 0 0 {name=M4_1 W=7.2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l50 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l51 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {modulated load, 0.6 of Mpd: 1.2 times the idle half tail current, so the held outputs sit high and the XCPP is off} 1960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 200 0 0 {name=M5_1 W=5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l54 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l55 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {XCPP, off with the clocks held; 5 um holds the common mode up while the tail senses a rail-to-rail clock, down to ss and -40 C} 2280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M6_1 W=5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l58 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 400 0 0 {name=l59 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 20 370 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {XCPP, off with the clocks held; 5 um holds the common mode up while the tail senses a rail-to-rail clock, down to ss and -40 C} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 400 0 0 {name=Cct2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l62 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 320 430 0 0 {name=l63 sig_type=std_logic lab=gt2}
T {about 100 fF, large against the tail gate, so the tail sees nearly the whole clock swing} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 400 0 0 {name=Rbt2 L=13.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 370 0 0 {name=l64 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 640 430 0 0 {name=l65 sig_type=std_logic lab=gt2}
C {devices/lab_pin.sym} 620 400 0 0 {name=l66 sig_type=std_logic lab=vss}
T {about 100 kOhm, with Cct a corner near 16 MHz} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=Mct2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l67 sig_type=std_logic lab=gt2}
C {devices/lab_pin.sym} 940 400 0 0 {name=l68 sig_type=std_logic lab=gt2}
C {devices/lab_pin.sym} 980 430 0 1 {name=l69 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 980 400 0 1 {name=l70 sig_type=std_logic lab=vss}
T {clamps the tail gate one threshold above bn, so a full-swing clock cannot overdrive the tail} 1000 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 400 0 0 {name=Ccl2 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l71 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l72 sig_type=std_logic lab=gl2}
T {about 42 fF, passes about 60 % of the swing to the load gates, so the loads are modulated less than the tail} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 400 0 0 {name=Rbl2 L=13.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l73 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l74 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l75 sig_type=std_logic lab=vss}
T {about 100 kOhm, with Ccl and the load gates a corner near 25 MHz} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 400 0 0 {name=Mcl2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l76 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l77 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l78 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {clamps the load gate one threshold below bp, for the same reason} 1960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 400 0 0 {name=M1_2 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 370 0 1 {name=l80 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l81 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 2260 430 0 1 {name=l82 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 2260 400 0 1 {name=l83 sig_type=std_logic lab=vss}
T {input pair, sets sensing speed into the output load} 2280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M2_2 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l84 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 600 0 0 {name=l85 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 630 0 1 {name=l86 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 20 600 0 1 {name=l87 sig_type=std_logic lab=vss}
T {input pair, sets sensing speed into the output load} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=Mb_2 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l88 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 300 600 0 0 {name=l89 sig_type=std_logic lab=gt2}
C {devices/lab_pin.sym} 340 630 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 600 0 1 {name=l91 sig_type=std_logic lab=vss}
T {tail, equal to Mnd, so it idles at the reference current and is cut off in the holding phase} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 600 0 0 {name=M3_2 W=7.2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 630 0 1 {name=l92 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 620 600 0 0 {name=l93 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 660 570 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 600 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {modulated load, 0.6 of Mpd: 1.2 times the idle half tail current, so the held outputs sit high and the XCPP is off} 680 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=M4_2 W=7.2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 1 {name=l96 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 940 600 0 0 {name=l97 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 980 570 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 600 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {modulated load, 0.6 of Mpd: 1.2 times the idle half tail current, so the held outputs sit high and the XCPP is off} 1000 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=M5_2 W=5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l100 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l101 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {XCPP, off with the clocks held; 5 um holds the common mode up while the tail senses a rail-to-rail clock, down to ss and -40 C} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M6_2 W=5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l104 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l105 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {XCPP, off with the clocks held; 5 um holds the common mode up while the tail senses a rail-to-rail clock, down to ss and -40 C} 1640 640 0 0 0.2 0.2 {}
