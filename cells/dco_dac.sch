v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 60 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 80 0 0 {name=p3 lab=pbias}
C {ipin.sym} 40 100 0 0 {name=p4 lab=c[4]}
C {ipin.sym} 40 120 0 0 {name=p5 lab=c[3]}
C {ipin.sym} 40 140 0 0 {name=p6 lab=c[2]}
C {ipin.sym} 40 160 0 0 {name=p7 lab=c[1]}
C {ipin.sym} 40 180 0 0 {name=p8 lab=c[0]}
C {ipin.sym} 40 200 0 0 {name=p9 lab=f[7]}
C {ipin.sym} 40 220 0 0 {name=p10 lab=f[6]}
C {ipin.sym} 40 240 0 0 {name=p11 lab=f[5]}
C {ipin.sym} 40 260 0 0 {name=p12 lab=f[4]}
C {ipin.sym} 40 280 0 0 {name=p13 lab=f[3]}
C {ipin.sym} 40 300 0 0 {name=p14 lab=f[2]}
C {ipin.sym} 40 320 0 0 {name=p15 lab=f[1]}
C {ipin.sym} 40 340 0 0 {name=p16 lab=f[0]}
C {opin.sym} 40 360 0 0 {name=p17 lab=vtop}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MSF0
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 0 {name=l1 sig_type=std_logic lab=df0}
C {lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 270 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {1 units of 0.42/1.0 lvt: fine bit 0} 240 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=MWF0
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 330 0 0 {name=l5 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 440 300 0 0 {name=l6 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 480 270 0 0 {name=l7 sig_type=std_logic lab=df0}
C {lab_pin.sym} 480 300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {series switch, 1/4 of its source for a small drop} 500 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=MIPF0
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 330 0 0 {name=l9 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 700 300 0 0 {name=l10 sig_type=std_logic lab=f[0]}
C {lab_pin.sym} 740 270 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {local inverter so a high bit turns the source on} 760 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=MINF0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 270 0 0 {name=l13 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 960 300 0 0 {name=l14 sig_type=std_logic lab=f[0]}
C {lab_pin.sym} 1000 330 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {local inverter, minimum} 1020 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 300 0 0 {name=MSF1
W=0.84
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 330 0 0 {name=l17 sig_type=std_logic lab=df1}
C {lab_pin.sym} 1220 300 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1260 270 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {2 units of 0.42/1.0 lvt: fine bit 1} 1280 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MWF1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 330 0 0 {name=l21 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1480 300 0 0 {name=l22 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 1520 270 0 0 {name=l23 sig_type=std_logic lab=df1}
C {lab_pin.sym} 1520 300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {series switch, 1/4 of its source for a small drop} 1540 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MIPF1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 530 0 0 {name=l25 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 180 500 0 0 {name=l26 sig_type=std_logic lab=f[1]}
C {lab_pin.sym} 220 470 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 500 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {local inverter so a high bit turns the source on} 240 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 500 0 0 {name=MINF1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 470 0 0 {name=l29 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 440 500 0 0 {name=l30 sig_type=std_logic lab=f[1]}
C {lab_pin.sym} 480 530 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l32 sig_type=std_logic lab=vss}
T {local inverter, minimum} 500 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 500 0 0 {name=MSF2
W=1.68
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 530 0 0 {name=l33 sig_type=std_logic lab=df2}
C {lab_pin.sym} 700 500 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 740 470 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 500 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {4 units of 0.42/1.0 lvt: fine bit 2} 760 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 500 0 0 {name=MWF2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 530 0 0 {name=l37 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 960 500 0 0 {name=l38 sig_type=std_logic lab=f2b}
C {lab_pin.sym} 1000 470 0 0 {name=l39 sig_type=std_logic lab=df2}
C {lab_pin.sym} 1000 500 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {series switch, 1/4 of its source for a small drop} 1020 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 500 0 0 {name=MIPF2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 530 0 0 {name=l41 sig_type=std_logic lab=f2b}
C {lab_pin.sym} 1220 500 0 0 {name=l42 sig_type=std_logic lab=f[2]}
C {lab_pin.sym} 1260 470 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 500 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {local inverter so a high bit turns the source on} 1280 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MINF2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 470 0 0 {name=l45 sig_type=std_logic lab=f2b}
C {lab_pin.sym} 1480 500 0 0 {name=l46 sig_type=std_logic lab=f[2]}
C {lab_pin.sym} 1520 530 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l48 sig_type=std_logic lab=vss}
T {local inverter, minimum} 1540 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 700 0 0 {name=MSF3
W=3.36
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 730 0 0 {name=l49 sig_type=std_logic lab=df3}
C {lab_pin.sym} 180 700 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 670 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {8 units of 0.42/1.0 lvt: fine bit 3} 240 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 700 0 0 {name=MWF3
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 730 0 0 {name=l53 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 440 700 0 0 {name=l54 sig_type=std_logic lab=f3b}
C {lab_pin.sym} 480 670 0 0 {name=l55 sig_type=std_logic lab=df3}
C {lab_pin.sym} 480 700 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {series switch, 1/4 of its source for a small drop} 500 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 700 0 0 {name=MIPF3
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 730 0 0 {name=l57 sig_type=std_logic lab=f3b}
C {lab_pin.sym} 700 700 0 0 {name=l58 sig_type=std_logic lab=f[3]}
C {lab_pin.sym} 740 670 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 700 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {local inverter so a high bit turns the source on} 760 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 700 0 0 {name=MINF3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 670 0 0 {name=l61 sig_type=std_logic lab=f3b}
C {lab_pin.sym} 960 700 0 0 {name=l62 sig_type=std_logic lab=f[3]}
C {lab_pin.sym} 1000 730 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 700 0 0 {name=l64 sig_type=std_logic lab=vss}
T {local inverter, minimum} 1020 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 700 0 0 {name=MSF4
W=6.72
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 730 0 0 {name=l65 sig_type=std_logic lab=df4}
C {lab_pin.sym} 1220 700 0 0 {name=l66 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1260 670 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 700 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {16 units of 0.42/1.0 lvt: fine bit 4} 1280 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MWF4
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 730 0 0 {name=l69 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1480 700 0 0 {name=l70 sig_type=std_logic lab=f4b}
C {lab_pin.sym} 1520 670 0 0 {name=l71 sig_type=std_logic lab=df4}
C {lab_pin.sym} 1520 700 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {series switch, 1/4 of its source for a small drop} 1540 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MIPF4
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 930 0 0 {name=l73 sig_type=std_logic lab=f4b}
C {lab_pin.sym} 180 900 0 0 {name=l74 sig_type=std_logic lab=f[4]}
C {lab_pin.sym} 220 870 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {local inverter so a high bit turns the source on} 240 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 900 0 0 {name=MINF4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 870 0 0 {name=l77 sig_type=std_logic lab=f4b}
C {lab_pin.sym} 440 900 0 0 {name=l78 sig_type=std_logic lab=f[4]}
C {lab_pin.sym} 480 930 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 900 0 0 {name=l80 sig_type=std_logic lab=vss}
T {local inverter, minimum} 500 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 900 0 0 {name=MSF5
W=13.44
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 930 0 0 {name=l81 sig_type=std_logic lab=df5}
C {lab_pin.sym} 700 900 0 0 {name=l82 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 740 870 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 900 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {32 units of 0.42/1.0 lvt: fine bit 5} 760 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 900 0 0 {name=MWF5
W=3.36
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 930 0 0 {name=l85 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 960 900 0 0 {name=l86 sig_type=std_logic lab=f5b}
C {lab_pin.sym} 1000 870 0 0 {name=l87 sig_type=std_logic lab=df5}
C {lab_pin.sym} 1000 900 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {series switch, 1/4 of its source for a small drop} 1020 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 900 0 0 {name=MIPF5
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 930 0 0 {name=l89 sig_type=std_logic lab=f5b}
C {lab_pin.sym} 1220 900 0 0 {name=l90 sig_type=std_logic lab=f[5]}
C {lab_pin.sym} 1260 870 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 900 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {local inverter so a high bit turns the source on} 1280 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MINF5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 870 0 0 {name=l93 sig_type=std_logic lab=f5b}
C {lab_pin.sym} 1480 900 0 0 {name=l94 sig_type=std_logic lab=f[5]}
C {lab_pin.sym} 1520 930 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l96 sig_type=std_logic lab=vss}
T {local inverter, minimum} 1540 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=MSF6
W=26.88
L=1
nf=3
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1130 0 0 {name=l97 sig_type=std_logic lab=df6}
C {lab_pin.sym} 180 1100 0 0 {name=l98 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 1070 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1100 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {64 units of 0.42/1.0 lvt: fine bit 6} 240 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1100 0 0 {name=MWF6
W=6.72
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 1130 0 0 {name=l101 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 440 1100 0 0 {name=l102 sig_type=std_logic lab=f6b}
C {lab_pin.sym} 480 1070 0 0 {name=l103 sig_type=std_logic lab=df6}
C {lab_pin.sym} 480 1100 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {series switch, 1/4 of its source for a small drop} 500 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=MIPF6
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1130 0 0 {name=l105 sig_type=std_logic lab=f6b}
C {lab_pin.sym} 700 1100 0 0 {name=l106 sig_type=std_logic lab=f[6]}
C {lab_pin.sym} 740 1070 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1100 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {local inverter so a high bit turns the source on} 760 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1100 0 0 {name=MINF6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 1070 0 0 {name=l109 sig_type=std_logic lab=f6b}
C {lab_pin.sym} 960 1100 0 0 {name=l110 sig_type=std_logic lab=f[6]}
C {lab_pin.sym} 1000 1130 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1100 0 0 {name=l112 sig_type=std_logic lab=vss}
T {local inverter, minimum} 1020 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1100 0 0 {name=MSF7
W=53.76
L=1
nf=6
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 1130 0 0 {name=l113 sig_type=std_logic lab=df7}
C {lab_pin.sym} 1220 1100 0 0 {name=l114 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1260 1070 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1100 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {128 units of 0.42/1.0 lvt: fine bit 7} 1280 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1100 0 0 {name=MWF7
W=13.44
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1130 0 0 {name=l117 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1480 1100 0 0 {name=l118 sig_type=std_logic lab=f7b}
C {lab_pin.sym} 1520 1070 0 0 {name=l119 sig_type=std_logic lab=df7}
C {lab_pin.sym} 1520 1100 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {series switch, 1/4 of its source for a small drop} 1540 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MIPF7
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1330 0 0 {name=l121 sig_type=std_logic lab=f7b}
C {lab_pin.sym} 180 1300 0 0 {name=l122 sig_type=std_logic lab=f[7]}
C {lab_pin.sym} 220 1270 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1300 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {local inverter so a high bit turns the source on} 240 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1300 0 0 {name=MINF7
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 1270 0 0 {name=l125 sig_type=std_logic lab=f7b}
C {lab_pin.sym} 440 1300 0 0 {name=l126 sig_type=std_logic lab=f[7]}
C {lab_pin.sym} 480 1330 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1300 0 0 {name=l128 sig_type=std_logic lab=vss}
T {local inverter, minimum} 500 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1300 0 0 {name=MSC0
W=58.8
L=1
nf=7
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 1330 0 0 {name=l129 sig_type=std_logic lab=dc0}
C {lab_pin.sym} 700 1300 0 0 {name=l130 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 740 1270 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1300 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {140 units of 0.42/1.0 lvt: coarse bit 0, 140 fine LSBs a step for band overlap} 760 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1300 0 0 {name=MWC0
W=14.7
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 1330 0 0 {name=l133 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 960 1300 0 0 {name=l134 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 1000 1270 0 0 {name=l135 sig_type=std_logic lab=dc0}
C {lab_pin.sym} 1000 1300 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {series switch, 1/4 of its source for a small drop} 1020 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1300 0 0 {name=MIPC0
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 1330 0 0 {name=l137 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 1220 1300 0 0 {name=l138 sig_type=std_logic lab=c[0]}
C {lab_pin.sym} 1260 1270 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1300 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {local inverter so a high bit turns the source on} 1280 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=MINC0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1270 0 0 {name=l141 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 1480 1300 0 0 {name=l142 sig_type=std_logic lab=c[0]}
C {lab_pin.sym} 1520 1330 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1300 0 0 {name=l144 sig_type=std_logic lab=vss}
T {local inverter, minimum} 1540 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1500 0 0 {name=MSC1
W=117.6
L=1
nf=14
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1530 0 0 {name=l145 sig_type=std_logic lab=dc1}
C {lab_pin.sym} 180 1500 0 0 {name=l146 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 1470 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1500 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {280 units of 0.42/1.0 lvt: coarse bit 1, 140 fine LSBs a step for band overlap} 240 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1500 0 0 {name=MWC1
W=29.4
L=0.15
nf=3
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 1530 0 0 {name=l149 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 440 1500 0 0 {name=l150 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 480 1470 0 0 {name=l151 sig_type=std_logic lab=dc1}
C {lab_pin.sym} 480 1500 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {series switch, 1/4 of its source for a small drop} 500 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1500 0 0 {name=MIPC1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1530 0 0 {name=l153 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 700 1500 0 0 {name=l154 sig_type=std_logic lab=c[1]}
C {lab_pin.sym} 740 1470 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1500 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {local inverter so a high bit turns the source on} 760 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1500 0 0 {name=MINC1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 1470 0 0 {name=l157 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 960 1500 0 0 {name=l158 sig_type=std_logic lab=c[1]}
C {lab_pin.sym} 1000 1530 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1500 0 0 {name=l160 sig_type=std_logic lab=vss}
T {local inverter, minimum} 1020 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1500 0 0 {name=MSC2
W=235.2
L=1
nf=29
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 1530 0 0 {name=l161 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 1220 1500 0 0 {name=l162 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1260 1470 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1500 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {560 units of 0.42/1.0 lvt: coarse bit 2, 140 fine LSBs a step for band overlap} 1280 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MWC2
W=58.8
L=0.15
nf=7
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1530 0 0 {name=l165 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1480 1500 0 0 {name=l166 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1520 1470 0 0 {name=l167 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 1520 1500 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {series switch, 1/4 of its source for a small drop} 1540 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=MIPC2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1730 0 0 {name=l169 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 180 1700 0 0 {name=l170 sig_type=std_logic lab=c[2]}
C {lab_pin.sym} 220 1670 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1700 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {local inverter so a high bit turns the source on} 240 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1700 0 0 {name=MINC2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 1670 0 0 {name=l173 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 440 1700 0 0 {name=l174 sig_type=std_logic lab=c[2]}
C {lab_pin.sym} 480 1730 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1700 0 0 {name=l176 sig_type=std_logic lab=vss}
T {local inverter, minimum} 500 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1700 0 0 {name=MSC3
W=470.4
L=1
nf=32
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 1730 0 0 {name=l177 sig_type=std_logic lab=dc3}
C {lab_pin.sym} 700 1700 0 0 {name=l178 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 740 1670 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1700 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {1120 units of 0.42/1.0 lvt: coarse bit 3, 140 fine LSBs a step for band overlap} 760 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1700 0 0 {name=MWC3
W=117.6
L=0.15
nf=14
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 1730 0 0 {name=l181 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 960 1700 0 0 {name=l182 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 1000 1670 0 0 {name=l183 sig_type=std_logic lab=dc3}
C {lab_pin.sym} 1000 1700 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {series switch, 1/4 of its source for a small drop} 1020 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1700 0 0 {name=MIPC3
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 1730 0 0 {name=l185 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 1220 1700 0 0 {name=l186 sig_type=std_logic lab=c[3]}
C {lab_pin.sym} 1260 1670 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1700 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {local inverter so a high bit turns the source on} 1280 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1700 0 0 {name=MINC3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1670 0 0 {name=l189 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 1480 1700 0 0 {name=l190 sig_type=std_logic lab=c[3]}
C {lab_pin.sym} 1520 1730 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1700 0 0 {name=l192 sig_type=std_logic lab=vss}
T {local inverter, minimum} 1540 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1900 0 0 {name=MSC4
W=940.8
L=1
nf=32
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1930 0 0 {name=l193 sig_type=std_logic lab=dc4}
C {lab_pin.sym} 180 1900 0 0 {name=l194 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 1870 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1900 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {2240 units of 0.42/1.0 lvt: coarse bit 4, 140 fine LSBs a step for band overlap} 240 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1900 0 0 {name=MWC4
W=235.2
L=0.15
nf=16
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 1930 0 0 {name=l197 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 440 1900 0 0 {name=l198 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 480 1870 0 0 {name=l199 sig_type=std_logic lab=dc4}
C {lab_pin.sym} 480 1900 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {series switch, 1/4 of its source for a small drop} 500 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1900 0 0 {name=MIPC4
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1930 0 0 {name=l201 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 700 1900 0 0 {name=l202 sig_type=std_logic lab=c[4]}
C {lab_pin.sym} 740 1870 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1900 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {local inverter so a high bit turns the source on} 760 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1900 0 0 {name=MINC4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 1870 0 0 {name=l205 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 960 1900 0 0 {name=l206 sig_type=std_logic lab=c[4]}
C {lab_pin.sym} 1000 1930 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1900 0 0 {name=l208 sig_type=std_logic lab=vss}
T {local inverter, minimum} 1020 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1900 0 0 {name=MSBASE
W=138.6
L=1
nf=17
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 1930 0 0 {name=l209 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1220 1900 0 0 {name=l210 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1260 1870 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1900 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {base current, 330 units of 0.42/1.0 lvt, keeps code 0 oscillating} 1280 1920 0 0 0.15 0.15 {}
C {capa.sym} 1500 1900 0 0 {name=C1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1500 1870 0 0 {name=l213 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1500 1930 0 0 {name=l214 sig_type=std_logic lab=vss}
T {wire estimate: vtop, DAC to ring} 1530 1920 0 0 0.15 0.15 {}
