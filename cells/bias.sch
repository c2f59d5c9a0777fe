v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 60 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 80 0 0 {name=p3 lab=en}
C {opin.sym} 40 100 0 0 {name=p4 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN1
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 0 {name=l1 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 330 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {senses its own VGS across R1, long L for output resistance} 240 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=MN2
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 270 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 440 300 0 0 {name=l6 sig_type=std_logic lab=b}
C {lab_pin.sym} 480 330 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 480 300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {closes the VGS/R loop, carries the reference current} 500 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=MP3
W=8
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 330 0 0 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 700 300 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 740 270 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {mirror into MN1, same L as the DAC unit} 760 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=MP4
W=8
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 330 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 960 300 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1000 270 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {diode: pbias referred to vdd, matches the DAC sources} 1020 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1240 300 0 0 {name=R1
L=14
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1240 270 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 1240 330 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l19 sig_type=std_logic lab=vss}
T {sets I = VGS(MN1)/R1, xhigh poly for area} 1270 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MPK
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 330 0 0 {name=l20 sig_type=std_logic lab=k}
C {lab_pin.sym} 1480 300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 270 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 300 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {weak start-up pull-up, fed from en so it dies when disabled} 1540 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNK
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 0 {name=l24 sig_type=std_logic lab=k}
C {lab_pin.sym} 180 500 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 530 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l27 sig_type=std_logic lab=vss}
T {clears the start-up once b rises} 240 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 500 0 0 {name=MNS
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 470 0 0 {name=l28 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 440 500 0 0 {name=l29 sig_type=std_logic lab=k}
C {lab_pin.sym} 480 530 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l31 sig_type=std_logic lab=vss}
T {start-up kick: pulls pbias down while the loop is off, strong enough to slew the DAC gates in tens of ns} 500 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=MPEN
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 530 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 700 500 0 0 {name=l33 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 470 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 500 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {en low parks pbias at vdd, DAC off} 760 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 500 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 470 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 530 0 0 {name=l37 sig_type=std_logic lab=pbias}
T {pbias filter to vdd so the DAC gate follows supply steps} 1010 520 0 0 0.15 0.15 {}
