v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 60 0 0 {name=p2 lab=vss}
C {iopin.sym} 40 80 0 0 {name=p3 lab=vtop}
C {ipin.sym} 40 100 0 0 {name=p4 lab=in}
C {opin.sym} 40 120 0 0 {name=p5 lab=ck}
C {opin.sym} 40 140 0 0 {name=p6 lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MP0
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 0 {name=l1 sig_type=std_logic lab=y0}
C {lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 270 0 0 {name=l3 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 220 300 0 0 {name=l4 sig_type=std_logic lab=vtop}
T {ring-side buffer on vtop, isolates the ring from the coupling cap} 240 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=MN0
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 270 0 0 {name=l5 sig_type=std_logic lab=y0}
C {lab_pin.sym} 440 300 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 480 330 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {ring-side buffer pull-down} 500 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 300 0 0 {name=C0 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l9 sig_type=std_logic lab=y0}
C {lab_pin.sym} 720 330 0 0 {name=l10 sig_type=std_logic lab=r0}
T {coupling cap, about 40 fF, large against the restorer gate} 750 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=MP1
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 330 0 0 {name=l11 sig_type=std_logic lab=r1}
C {lab_pin.sym} 960 300 0 0 {name=l12 sig_type=std_logic lab=r0}
C {lab_pin.sym} 1000 270 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 300 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {self-biased restorer: sits at its own trip point, so any swing is restored} 1020 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=MN1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 270 0 0 {name=l15 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1220 300 0 0 {name=l16 sig_type=std_logic lab=r0}
C {lab_pin.sym} 1260 330 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {restorer pull-down, small to limit the bias current} 1280 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 300 0 0 {name=R0
L=9
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 270 0 0 {name=l19 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1500 330 0 0 {name=l20 sig_type=std_logic lab=r0}
C {lab_pin.sym} 1480 300 0 0 {name=l21 sig_type=std_logic lab=vss}
T {restorer feedback, about 50 kOhm, RC corner far below 600 MHz} 1530 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MP2
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 530 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 500 0 0 {name=l23 sig_type=std_logic lab=r1}
C {lab_pin.sym} 220 470 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 500 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {restorer second stage, full swing} 240 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 500 0 0 {name=MN2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 470 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 440 500 0 0 {name=l27 sig_type=std_logic lab=r1}
C {lab_pin.sym} 480 530 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l29 sig_type=std_logic lab=vss}
T {restorer second stage pull-down} 500 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=MP3
W=1.8
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 530 0 0 {name=l30 sig_type=std_logic lab=b1}
C {lab_pin.sym} 700 500 0 0 {name=l31 sig_type=std_logic lab=a}
C {lab_pin.sym} 740 470 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 500 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {inverter path, weaker than the transmission gate path so that ck rises half a period before ckb} 760 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=MN3
W=0.8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 470 0 0 {name=l34 sig_type=std_logic lab=b1}
C {lab_pin.sym} 960 500 0 0 {name=l35 sig_type=std_logic lab=a}
C {lab_pin.sym} 1000 530 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 500 0 0 {name=l37 sig_type=std_logic lab=vss}
T {inverter path pull-down, its fall sets when ck rises} 1020 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=MNT
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 470 0 0 {name=l38 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 500 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 530 0 0 {name=l40 sig_type=std_logic lab=a}
C {lab_pin.sym} 1260 500 0 0 {name=l41 sig_type=std_logic lab=vss}
T {transmission gate nMOS, always on} 1280 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MPT
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 530 0 0 {name=l42 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1480 500 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 470 0 0 {name=l44 sig_type=std_logic lab=a}
C {lab_pin.sym} 1520 500 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {transmission gate pMOS, always on} 1540 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MP4
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 730 0 0 {name=l46 sig_type=std_logic lab=ck}
C {lab_pin.sym} 180 700 0 0 {name=l47 sig_type=std_logic lab=b1}
C {lab_pin.sym} 220 670 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {ck driver into the skew loads} 240 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 700 0 0 {name=MN4
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 670 0 0 {name=l50 sig_type=std_logic lab=ck}
C {lab_pin.sym} 440 700 0 0 {name=l51 sig_type=std_logic lab=b1}
C {lab_pin.sym} 480 730 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 700 0 0 {name=l53 sig_type=std_logic lab=vss}
T {ck driver pull-down} 500 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 700 0 0 {name=MP5
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 730 0 0 {name=l54 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 700 700 0 0 {name=l55 sig_type=std_logic lab=b2}
C {lab_pin.sym} 740 670 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 700 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {ckb driver, same as ck} 760 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 700 0 0 {name=MN5
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 670 0 0 {name=l58 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 960 700 0 0 {name=l59 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1000 730 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 700 0 0 {name=l61 sig_type=std_logic lab=vss}
T {ckb driver pull-down} 1020 720 0 0 0.15 0.15 {}
C {capa.sym} 1240 700 0 0 {name=CA
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1240 670 0 0 {name=l62 sig_type=std_logic lab=a}
C {lab_pin.sym} 1240 730 0 0 {name=l63 sig_type=std_logic lab=vss}
T {wire estimate on a} 1270 720 0 0 0.15 0.15 {}
C {capa.sym} 1500 700 0 0 {name=CB1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1500 670 0 0 {name=l64 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1500 730 0 0 {name=l65 sig_type=std_logic lab=vss}
T {wire estimate on b1} 1530 720 0 0 0.15 0.15 {}
C {capa.sym} 200 900 0 0 {name=CB2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 870 0 0 {name=l66 sig_type=std_logic lab=b2}
C {lab_pin.sym} 200 930 0 0 {name=l67 sig_type=std_logic lab=vss}
T {wire estimate on b2} 230 920 0 0 0.15 0.15 {}
C {capa.sym} 460 900 0 0 {name=CCK
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 460 870 0 0 {name=l68 sig_type=std_logic lab=ck}
C {lab_pin.sym} 460 930 0 0 {name=l69 sig_type=std_logic lab=vss}
T {wire estimate, ck to the skew adjuster} 490 920 0 0 0.15 0.15 {}
C {capa.sym} 720 900 0 0 {name=CCKB
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 720 870 0 0 {name=l70 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 720 930 0 0 {name=l71 sig_type=std_logic lab=vss}
T {wire estimate, ckb to the skew adjuster} 750 920 0 0 0.15 0.15 {}
