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
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=out_i}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=out_q}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=fbtap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cini model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ai}
T {about 70 fF, large against the first gate, so the divider sees close to the inv_2 load of its other output} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 0 0 0 {name=Rbiasi L=9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=ai}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=vss}
T {about 50 kOhm self-bias: the first stage switches at the mean of the divider output, whatever its levels} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNi0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l6 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l7 sig_type=std_logic lab=ai}
C {devices/lab_pin.sym} 660 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {first stage, gate area close to the inv_2 on ib and qb} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPi0 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l10 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l11 sig_type=std_logic lab=ai}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {first stage, gate area close to the inv_2 on ib and qb} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNi1 W=3.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l14 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l15 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {fanout of about 3, p/n for equal delays} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPi1 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l18 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {fanout of about 3, p/n for equal delays} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MNi2 W=11 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l22 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l23 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l25 sig_type=std_logic lab=vss}
T {fanout of about 3, p/n for equal delays} 1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MPi2 W=32 L=0.15 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l26 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l27 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {fanout of about 3, p/n for equal delays} 2280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNi3 W=40 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l30 sig_type=std_logic lab=out_i}
C {devices/lab_pin.sym} -20 200 0 0 {name=l31 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 20 230 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l33 sig_type=std_logic lab=vss}
T {drives 1 pF of spine, p/n for equal rise and fall delays into it} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=MPi3 W=92 L=0.15 nf=46 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l34 sig_type=std_logic lab=out_i}
C {devices/lab_pin.sym} 300 200 0 0 {name=l35 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 340 170 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 200 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {drives 1 pF of spine, p/n for equal rise and fall delays into it} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MNtapi W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l38 sig_type=std_logic lab=fbtap}
C {devices/lab_pin.sym} 620 200 0 0 {name=l39 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 660 230 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 200 0 1 {name=l41 sig_type=std_logic lab=vss}
T {tap inverter into the fbdiv clock input} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MPtapi W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l42 sig_type=std_logic lab=fbtap}
C {devices/lab_pin.sym} 940 200 0 0 {name=l43 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 980 170 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 200 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {tap inverter into the fbdiv clock input} 1000 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 200 0 0 {name=Cwire_i3 value=2f m=1}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l46 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l47 sig_type=std_logic lab=vss}
T {wire estimate} 1320 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 200 0 0 {name=Cwire_i value=5f m=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l48 sig_type=std_logic lab=out_i}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l49 sig_type=std_logic lab=vss}
T {wire estimate} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 200 0 0 {name=Cinq model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l50 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l51 sig_type=std_logic lab=aq}
T {about 70 fF, large against the first gate, so the divider sees close to the inv_2 load of its other output} 1960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2240 200 0 0 {name=Rbiasq L=9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 170 0 0 {name=l52 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2240 230 0 0 {name=l53 sig_type=std_logic lab=aq}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l54 sig_type=std_logic lab=vss}
T {about 50 kOhm self-bias: the first stage switches at the mean of the divider output, whatever its levels} 2280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNq0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l55 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l56 sig_type=std_logic lab=aq}
C {devices/lab_pin.sym} 20 430 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l58 sig_type=std_logic lab=vss}
T {first stage, gate area close to the inv_2 on ib and qb} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=MPq0 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 430 0 1 {name=l59 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 300 400 0 0 {name=l60 sig_type=std_logic lab=aq}
C {devices/lab_pin.sym} 340 370 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 400 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {first stage, gate area close to the inv_2 on ib and qb} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MNq1 W=3.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l63 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 620 400 0 0 {name=l64 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 660 430 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 400 0 1 {name=l66 sig_type=std_logic lab=vss}
T {fanout of about 3, p/n for equal delays} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=MPq1 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 430 0 1 {name=l67 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 940 400 0 0 {name=l68 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 980 370 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {fanout of about 3, p/n for equal delays} 1000 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=MNq2 W=11 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l71 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l72 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l74 sig_type=std_logic lab=vss}
T {fanout of about 3, p/n for equal delays} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPq2 W=32 L=0.15 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l75 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l76 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {fanout of about 3, p/n for equal delays} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=MNq3 W=40 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l79 sig_type=std_logic lab=out_q}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l80 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l82 sig_type=std_logic lab=vss}
T {drives 1 pF of spine, p/n for equal rise and fall delays into it} 1960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 400 0 0 {name=MPq3 W=92 L=0.15 nf=46 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 430 0 1 {name=l83 sig_type=std_logic lab=out_q}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l84 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2260 370 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 400 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {drives 1 pF of spine, p/n for equal rise and fall delays into it} 2280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNtapq W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l87 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} -20 600 0 0 {name=l88 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 20 630 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l90 sig_type=std_logic lab=vss}
T {dummy tap, so the Q chain is loaded like I} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 600 0 0 {name=MPtapq W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 1 {name=l91 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 300 600 0 0 {name=l92 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 340 570 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 600 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {dummy tap, so the Q chain is loaded like I} 360 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 600 0 0 {name=Cwire_q3 value=2f m=1}
C {devices/lab_pin.sym} 640 570 0 0 {name=l95 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 640 630 0 0 {name=l96 sig_type=std_logic lab=vss}
T {wire estimate} 680 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 600 0 0 {name=Cwire_q value=5f m=1}
C {devices/lab_pin.sym} 960 570 0 0 {name=l97 sig_type=std_logic lab=out_q}
C {devices/lab_pin.sym} 960 630 0 0 {name=l98 sig_type=std_logic lab=vss}
T {wire estimate} 1000 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 600 0 0 {name=Cdummy value=10f m=1}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l99 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l100 sig_type=std_logic lab=vss}
T {estimate of the fbdiv clock load and its wire, on the dummy tap} 1320 640 0 0 0.2 0.2 {}
T {Each output chain is AC coupled at its input, so duty is set by the divider's own timing and the p/n ratios, not by where the divider's ratioed low level sits against a fixed trip point.} -400 -160 0 0 0.25 0.25 {}
