v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 60 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 80 0 0 {name=p3 lab=ck}
C {ipin.sym} 40 100 0 0 {name=p4 lab=ckb}
C {ipin.sym} 40 120 0 0 {name=p5 lab=t[6]}
C {ipin.sym} 40 140 0 0 {name=p6 lab=t[5]}
C {ipin.sym} 40 160 0 0 {name=p7 lab=t[4]}
C {ipin.sym} 40 180 0 0 {name=p8 lab=t[3]}
C {ipin.sym} 40 200 0 0 {name=p9 lab=t[2]}
C {ipin.sym} 40 220 0 0 {name=p10 lab=t[1]}
C {ipin.sym} 40 240 0 0 {name=p11 lab=t[0]}
C {opin.sym} 40 260 0 0 {name=p12 lab=ckt}
C {opin.sym} 40 280 0 0 {name=p13 lab=ckbt}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPI0
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 0 {name=l1 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=t[0]}
C {lab_pin.sym} 220 270 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {code inverter, minimum} 240 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=MNI0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 270 0 0 {name=l5 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 440 300 0 0 {name=l6 sig_type=std_logic lab=t[0]}
C {lab_pin.sym} 480 330 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {code inverter, minimum} 500 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=MCA0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 270 0 0 {name=l9 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 700 300 0 0 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 740 330 0 0 {name=l11 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 740 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {ck load, 1 units: channel forms only while its bit is high} 760 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=MCB0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 270 0 0 {name=l13 sig_type=std_logic lab=t[0]}
C {lab_pin.sym} 960 300 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1000 330 0 0 {name=l15 sig_type=std_logic lab=t[0]}
C {lab_pin.sym} 1000 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {ckb load, 1 units: on while its bit is low} 1020 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 300 0 0 {name=MPI1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 330 0 0 {name=l17 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1220 300 0 0 {name=l18 sig_type=std_logic lab=t[1]}
C {lab_pin.sym} 1260 270 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {code inverter, minimum} 1280 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MNI1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 270 0 0 {name=l21 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1480 300 0 0 {name=l22 sig_type=std_logic lab=t[1]}
C {lab_pin.sym} 1520 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {code inverter, minimum} 1540 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MCA1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 0 {name=l25 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 180 500 0 0 {name=l26 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 530 0 0 {name=l27 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 220 500 0 0 {name=l28 sig_type=std_logic lab=vss}
T {ck load, 2 units: channel forms only while its bit is high} 240 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 500 0 0 {name=MCB1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 470 0 0 {name=l29 sig_type=std_logic lab=t[1]}
C {lab_pin.sym} 440 500 0 0 {name=l30 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 480 530 0 0 {name=l31 sig_type=std_logic lab=t[1]}
C {lab_pin.sym} 480 500 0 0 {name=l32 sig_type=std_logic lab=vss}
T {ckb load, 2 units: on while its bit is low} 500 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=MPI2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 530 0 0 {name=l33 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 700 500 0 0 {name=l34 sig_type=std_logic lab=t[2]}
C {lab_pin.sym} 740 470 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 500 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {code inverter, minimum} 760 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=MNI2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 470 0 0 {name=l37 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 960 500 0 0 {name=l38 sig_type=std_logic lab=t[2]}
C {lab_pin.sym} 1000 530 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 500 0 0 {name=l40 sig_type=std_logic lab=vss}
T {code inverter, minimum} 1020 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=MCA2
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 470 0 0 {name=l41 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1220 500 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1260 530 0 0 {name=l43 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1260 500 0 0 {name=l44 sig_type=std_logic lab=vss}
T {ck load, 4 units: channel forms only while its bit is high} 1280 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MCB2
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 470 0 0 {name=l45 sig_type=std_logic lab=t[2]}
C {lab_pin.sym} 1480 500 0 0 {name=l46 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1520 530 0 0 {name=l47 sig_type=std_logic lab=t[2]}
C {lab_pin.sym} 1520 500 0 0 {name=l48 sig_type=std_logic lab=vss}
T {ckb load, 4 units: on while its bit is low} 1540 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPI3
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 730 0 0 {name=l49 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 180 700 0 0 {name=l50 sig_type=std_logic lab=t[3]}
C {lab_pin.sym} 220 670 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {code inverter, minimum} 240 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 700 0 0 {name=MNI3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 670 0 0 {name=l53 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 440 700 0 0 {name=l54 sig_type=std_logic lab=t[3]}
C {lab_pin.sym} 480 730 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 700 0 0 {name=l56 sig_type=std_logic lab=vss}
T {code inverter, minimum} 500 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 700 0 0 {name=MCA3
W=3.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 670 0 0 {name=l57 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 700 700 0 0 {name=l58 sig_type=std_logic lab=ck}
C {lab_pin.sym} 740 730 0 0 {name=l59 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 740 700 0 0 {name=l60 sig_type=std_logic lab=vss}
T {ck load, 8 units: channel forms only while its bit is high} 760 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 700 0 0 {name=MCB3
W=3.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 670 0 0 {name=l61 sig_type=std_logic lab=t[3]}
C {lab_pin.sym} 960 700 0 0 {name=l62 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1000 730 0 0 {name=l63 sig_type=std_logic lab=t[3]}
C {lab_pin.sym} 1000 700 0 0 {name=l64 sig_type=std_logic lab=vss}
T {ckb load, 8 units: on while its bit is low} 1020 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 700 0 0 {name=MPI4
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 730 0 0 {name=l65 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1220 700 0 0 {name=l66 sig_type=std_logic lab=t[4]}
C {lab_pin.sym} 1260 670 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 700 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {code inverter, minimum} 1280 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MNI4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 670 0 0 {name=l69 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1480 700 0 0 {name=l70 sig_type=std_logic lab=t[4]}
C {lab_pin.sym} 1520 730 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 700 0 0 {name=l72 sig_type=std_logic lab=vss}
T {code inverter, minimum} 1540 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MCA4
W=6.72
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 870 0 0 {name=l73 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 180 900 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 930 0 0 {name=l75 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 220 900 0 0 {name=l76 sig_type=std_logic lab=vss}
T {ck load, 16 units: channel forms only while its bit is high} 240 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 900 0 0 {name=MCB4
W=6.72
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 870 0 0 {name=l77 sig_type=std_logic lab=t[4]}
C {lab_pin.sym} 440 900 0 0 {name=l78 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 480 930 0 0 {name=l79 sig_type=std_logic lab=t[4]}
C {lab_pin.sym} 480 900 0 0 {name=l80 sig_type=std_logic lab=vss}
T {ckb load, 16 units: on while its bit is low} 500 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 900 0 0 {name=MPI5
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 930 0 0 {name=l81 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 700 900 0 0 {name=l82 sig_type=std_logic lab=t[5]}
C {lab_pin.sym} 740 870 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 900 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {code inverter, minimum} 760 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 900 0 0 {name=MNI5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 870 0 0 {name=l85 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 960 900 0 0 {name=l86 sig_type=std_logic lab=t[5]}
C {lab_pin.sym} 1000 930 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 900 0 0 {name=l88 sig_type=std_logic lab=vss}
T {code inverter, minimum} 1020 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 900 0 0 {name=MCA5
W=13.44
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 870 0 0 {name=l89 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 1220 900 0 0 {name=l90 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1260 930 0 0 {name=l91 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 1260 900 0 0 {name=l92 sig_type=std_logic lab=vss}
T {ck load, 32 units: channel forms only while its bit is high} 1280 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MCB5
W=13.44
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 870 0 0 {name=l93 sig_type=std_logic lab=t[5]}
C {lab_pin.sym} 1480 900 0 0 {name=l94 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1520 930 0 0 {name=l95 sig_type=std_logic lab=t[5]}
C {lab_pin.sym} 1520 900 0 0 {name=l96 sig_type=std_logic lab=vss}
T {ckb load, 32 units: on while its bit is low} 1540 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MPI6
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1130 0 0 {name=l97 sig_type=std_logic lab=tb6}
C {lab_pin.sym} 180 1100 0 0 {name=l98 sig_type=std_logic lab=t[6]}
C {lab_pin.sym} 220 1070 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1100 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {code inverter, minimum} 240 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1100 0 0 {name=MNI6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 1070 0 0 {name=l101 sig_type=std_logic lab=tb6}
C {lab_pin.sym} 440 1100 0 0 {name=l102 sig_type=std_logic lab=t[6]}
C {lab_pin.sym} 480 1130 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {code inverter, minimum} 500 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=MCA6
W=26.88
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1070 0 0 {name=l105 sig_type=std_logic lab=tb6}
C {lab_pin.sym} 700 1100 0 0 {name=l106 sig_type=std_logic lab=ck}
C {lab_pin.sym} 740 1130 0 0 {name=l107 sig_type=std_logic lab=tb6}
C {lab_pin.sym} 740 1100 0 0 {name=l108 sig_type=std_logic lab=vss}
T {ck load, 64 units: channel forms only while its bit is high} 760 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1100 0 0 {name=MCB6
W=26.88
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 1070 0 0 {name=l109 sig_type=std_logic lab=t[6]}
C {lab_pin.sym} 960 1100 0 0 {name=l110 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1000 1130 0 0 {name=l111 sig_type=std_logic lab=t[6]}
C {lab_pin.sym} 1000 1100 0 0 {name=l112 sig_type=std_logic lab=vss}
T {ckb load, 64 units: on while its bit is low} 1020 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1100 0 0 {name=MCBN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 1070 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1100 0 0 {name=l114 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1260 1130 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1100 0 0 {name=l116 sig_type=std_logic lab=vss}
T {one unit always on, so code 64 loads both phases equally} 1280 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MCAN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1070 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1100 0 0 {name=l118 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1520 1130 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1100 0 0 {name=l120 sig_type=std_logic lab=vss}
T {one unit always off, balances the off-state load of the line above} 1540 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MP1ckt
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1330 0 0 {name=l121 sig_type=std_logic lab=mckt}
C {lab_pin.sym} 180 1300 0 0 {name=l122 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 1270 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1300 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {first output stage, light so the loads stay the main term} 240 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1300 0 0 {name=MN1ckt
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 1270 0 0 {name=l125 sig_type=std_logic lab=mckt}
C {lab_pin.sym} 440 1300 0 0 {name=l126 sig_type=std_logic lab=ck}
C {lab_pin.sym} 480 1330 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1300 0 0 {name=l128 sig_type=std_logic lab=vss}
T {first output stage pull-down} 500 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=MP2ckt
W=6
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1330 0 0 {name=l129 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 700 1300 0 0 {name=l130 sig_type=std_logic lab=mckt}
C {lab_pin.sym} 740 1270 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1300 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {drives the divider clock gates, about 25 fF} 760 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1300 0 0 {name=MN2ckt
W=3
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 1270 0 0 {name=l133 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 960 1300 0 0 {name=l134 sig_type=std_logic lab=mckt}
C {lab_pin.sym} 1000 1330 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1300 0 0 {name=l136 sig_type=std_logic lab=vss}
T {divider clock driver pull-down} 1020 1320 0 0 0.15 0.15 {}
C {capa.sym} 1240 1300 0 0 {name=CCKT
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1240 1270 0 0 {name=l137 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 1240 1330 0 0 {name=l138 sig_type=std_logic lab=vss}
T {estimate: wire load on ckt to the divider} 1270 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=MP1ckbt
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1330 0 0 {name=l139 sig_type=std_logic lab=mckbt}
C {lab_pin.sym} 1480 1300 0 0 {name=l140 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1520 1270 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1300 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {first output stage, light so the loads stay the main term} 1540 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MN1ckbt
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1470 0 0 {name=l143 sig_type=std_logic lab=mckbt}
C {lab_pin.sym} 180 1500 0 0 {name=l144 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 1530 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=l146 sig_type=std_logic lab=vss}
T {first output stage pull-down} 240 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1500 0 0 {name=MP2ckbt
W=6
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 1530 0 0 {name=l147 sig_type=std_logic lab=ckbt}
C {lab_pin.sym} 440 1500 0 0 {name=l148 sig_type=std_logic lab=mckbt}
C {lab_pin.sym} 480 1470 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1500 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {drives the divider clock gates, about 25 fF} 500 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1500 0 0 {name=MN2ckbt
W=3
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1470 0 0 {name=l151 sig_type=std_logic lab=ckbt}
C {lab_pin.sym} 700 1500 0 0 {name=l152 sig_type=std_logic lab=mckbt}
C {lab_pin.sym} 740 1530 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1500 0 0 {name=l154 sig_type=std_logic lab=vss}
T {divider clock driver pull-down} 760 1520 0 0 0.15 0.15 {}
C {capa.sym} 980 1500 0 0 {name=CCKBT
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 980 1470 0 0 {name=l155 sig_type=std_logic lab=ckbt}
C {lab_pin.sym} 980 1530 0 0 {name=l156 sig_type=std_logic lab=vss}
T {estimate: wire load on ckbt to the divider} 1010 1520 0 0 0.15 0.15 {}
