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
T {Loads take the opposite clock to the tail: on while the latch senses, off (high resistance) while it holds, as the letter's holding phase requires.} -400 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1_1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l16 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 30 0 1 {name=l18 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {input pair, sets sensing speed} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2_1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l22 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 300 0 0 0 {name=l23 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 340 30 0 1 {name=l24 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 340 0 0 1 {name=l25 sig_type=std_logic lab=vss}
T {input pair, sets sensing speed} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Mb_1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l28 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l29 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 660 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l31 sig_type=std_logic lab=vss}
T {injection tail, held at the pair width so the latches stay in NSOM with the clocks at mid-supply} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M3_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l34 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 940 0 0 0 {name=l35 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {modulated load, sized for equal output edges and the 1.5 GHz sensitivity} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M4_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l40 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l41 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {modulated load, sized for equal output edges and the 1.5 GHz sensitivity} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5_1 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l46 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l47 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {XCPP, long and narrow to hold gm5*RO below 1} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M6_1 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l52 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l53 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {XCPP, long and narrow to hold gm5*RO below 1} 1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M1_2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l58 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l59 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l60 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l61 sig_type=std_logic lab=vss}
T {input pair, sets sensing speed} 2280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2_2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l64 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 200 0 0 {name=l65 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 230 0 1 {name=l66 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 20 200 0 1 {name=l67 sig_type=std_logic lab=vss}
T {input pair, sets sensing speed} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=Mb_2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l70 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 300 200 0 0 {name=l71 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 340 230 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 200 0 1 {name=l73 sig_type=std_logic lab=vss}
T {injection tail, held at the pair width so the latches stay in NSOM with the clocks at mid-supply} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=M3_2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 1 {name=l76 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 620 200 0 0 {name=l77 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 660 170 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 200 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {modulated load, sized for equal output edges and the 1.5 GHz sensitivity} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=M4_2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l82 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 940 200 0 0 {name=l83 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 980 170 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 200 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {modulated load, sized for equal output edges and the 1.5 GHz sensitivity} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 200 0 0 {name=M5_2 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l88 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l89 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {XCPP, long and narrow to hold gm5*RO below 1} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M6_2 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l94 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l95 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {XCPP, long and narrow to hold gm5*RO below 1} 1640 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 200 0 0 {name=Ci value=2f m=1}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l100 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l101 sig_type=std_logic lab=vss}
T {wire estimate} 1960 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 200 0 0 {name=Cib value=2f m=1}
C {devices/lab_pin.sym} 2240 170 0 0 {name=l104 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2240 230 0 0 {name=l105 sig_type=std_logic lab=vss}
T {wire estimate} 2280 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 400 0 0 {name=Cq value=2f m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l108 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 0 430 0 0 {name=l109 sig_type=std_logic lab=vss}
T {wire estimate} 40 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 400 0 0 {name=Cqb value=2f m=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l112 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 430 0 0 {name=l113 sig_type=std_logic lab=vss}
T {wire estimate} 360 440 0 0 0.2 0.2 {}
