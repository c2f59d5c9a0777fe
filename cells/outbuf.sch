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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNi0 W=1.3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {matches the inv_2 load on ib and qb} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MPi0 W=2.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 1 {name=l20 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l21 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {matches the inv_2 load on ib and qb, p/n set for equal edges} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNi1 W=4.5 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l26 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l27 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 660 30 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l29 sig_type=std_logic lab=vss}
T {fanout of about 3.3 toward the spine} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPi1 W=9.0 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l32 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 940 0 0 0 {name=l33 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {fanout of about 3.3 toward the spine, p/n set for equal edges} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNi2 W=14 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l38 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l39 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l41 sig_type=std_logic lab=vss}
T {fanout of about 3.3 toward the spine} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPi2 W=28.0 L=0.15 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l44 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l45 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {fanout of about 3.3 toward the spine, p/n set for equal edges} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MNi3 W=42 L=0.15 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l50 sig_type=std_logic lab=out_i}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l51 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l53 sig_type=std_logic lab=vss}
T {fanout of about 3.3 toward the spine} 1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MPi3 W=84.0 L=0.15 nf=48 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l56 sig_type=std_logic lab=out_i}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l57 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {fanout of about 3.3 toward the spine, p/n set for equal edges} 2280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNtapi W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l62 sig_type=std_logic lab=fbtap}
C {devices/lab_pin.sym} -20 200 0 0 {name=l63 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 20 230 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l65 sig_type=std_logic lab=vss}
T {tap inverter into about 10 fF of TSPC gates} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=MPtapi W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l68 sig_type=std_logic lab=fbtap}
C {devices/lab_pin.sym} 300 200 0 0 {name=l69 sig_type=std_logic lab=i3}
C {devices/lab_pin.sym} 340 170 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 200 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {tap inverter into about 10 fF of TSPC gates} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MNq0 W=1.3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l74 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l75 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 660 230 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 200 0 1 {name=l77 sig_type=std_logic lab=vss}
T {matches the inv_2 load on ib and qb} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MPq0 W=2.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l80 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 940 200 0 0 {name=l81 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 980 170 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 200 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {matches the inv_2 load on ib and qb, p/n set for equal edges} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=MNq1 W=4.5 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l86 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l87 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l89 sig_type=std_logic lab=vss}
T {fanout of about 3.3 toward the spine} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPq1 W=9.0 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l92 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l93 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {fanout of about 3.3 toward the spine, p/n set for equal edges} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MNq2 W=14 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l98 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l99 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l101 sig_type=std_logic lab=vss}
T {fanout of about 3.3 toward the spine} 1960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 200 0 0 {name=MPq2 W=28.0 L=0.15 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l104 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l105 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {fanout of about 3.3 toward the spine, p/n set for equal edges} 2280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNq3 W=42 L=0.15 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l110 sig_type=std_logic lab=out_q}
C {devices/lab_pin.sym} -20 400 0 0 {name=l111 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 20 430 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l113 sig_type=std_logic lab=vss}
T {fanout of about 3.3 toward the spine} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=MPq3 W=84.0 L=0.15 nf=48 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 430 0 1 {name=l116 sig_type=std_logic lab=out_q}
C {devices/lab_pin.sym} 300 400 0 0 {name=l117 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 340 370 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 400 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {fanout of about 3.3 toward the spine, p/n set for equal edges} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MNtapq W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l122 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 620 400 0 0 {name=l123 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 660 430 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 400 0 1 {name=l125 sig_type=std_logic lab=vss}
T {tap inverter into about 10 fF of TSPC gates} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=MPtapq W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 430 0 1 {name=l128 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 940 400 0 0 {name=l129 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 980 370 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {tap inverter into about 10 fF of TSPC gates} 1000 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 400 0 0 {name=Cdummy value=10f m=1}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l134 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l135 sig_type=std_logic lab=vss}
T {estimate of the fbdiv clock load, so the Q chain is loaded like I} 1320 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 400 0 0 {name=Cwire_i value=5f m=1}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l138 sig_type=std_logic lab=out_i}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l139 sig_type=std_logic lab=vss}
T {wire estimate} 1640 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 400 0 0 {name=Cwire_q value=5f m=1}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l142 sig_type=std_logic lab=out_q}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l143 sig_type=std_logic lab=vss}
T {wire estimate} 1960 440 0 0 0.2 0.2 {}
