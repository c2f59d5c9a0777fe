v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 40 0 0 {name=p1 lab=vtop}
C {iopin.sym} 40 60 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 80 0 0 {name=p3 lab=en}
C {opin.sym} 40 100 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MP1
W=40
L=0.3
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 270 0 0 {name=l3 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 220 300 0 0 {name=l4 sig_type=std_logic lab=vtop}
T {ring stage 1 pull-up, 2x minimum L for flicker} 240 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=MP1E
W=0.42
L=0.3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 330 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 440 300 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 480 270 0 0 {name=l7 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 480 300 0 0 {name=l8 sig_type=std_logic lab=vtop}
T {parks n1 at vtop when en is low} 500 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=MN1
W=40
L=0.3
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 270 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 700 300 0 0 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 740 330 0 0 {name=l11 sig_type=std_logic lab=x1}
C {lab_pin.sym} 740 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {stage 1 series pair, doubled to match the inverters} 760 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=MN1E
W=40
L=0.3
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 270 0 0 {name=l13 sig_type=std_logic lab=x1}
C {lab_pin.sym} 960 300 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 1000 330 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {enable foot, doubled with its partner} 1020 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 300 0 0 {name=MP2
W=40
L=0.3
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 330 0 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 300 0 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1260 270 0 0 {name=l19 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1260 300 0 0 {name=l20 sig_type=std_logic lab=vtop}
T {ring stage 2, pMOS 2x nMOS for equal edges} 1280 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MN2
W=20
L=0.3
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 270 0 0 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 300 0 0 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1520 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {ring stage 2 pull-down} 1540 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MP3
W=40
L=0.3
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 530 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 500 0 0 {name=l26 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 470 0 0 {name=l27 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 220 500 0 0 {name=l28 sig_type=std_logic lab=vtop}
T {ring stage 3} 240 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 500 0 0 {name=MN3
W=20
L=0.3
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 470 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 440 500 0 0 {name=l30 sig_type=std_logic lab=n2}
C {lab_pin.sym} 480 530 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l32 sig_type=std_logic lab=vss}
T {ring stage 3 pull-down} 500 520 0 0 0.15 0.15 {}
C {capa.sym} 720 500 0 0 {name=C1
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 720 470 0 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 530 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire estimate: n1} 750 520 0 0 0.15 0.15 {}
C {capa.sym} 980 500 0 0 {name=C2
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 980 470 0 0 {name=l35 sig_type=std_logic lab=n2}
C {lab_pin.sym} 980 530 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire estimate: n2} 1010 520 0 0 0.15 0.15 {}
C {capa.sym} 1240 500 0 0 {name=C3
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1240 470 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 530 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire estimate: out, runs to the splitter} 1270 520 0 0 0.15 0.15 {}
