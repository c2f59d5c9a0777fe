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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MPD
W=184.8
L=1
nf=22
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 270 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {reference diode: 440 DAC units of 0.42/1.0 lvt, the DAC's own device and length; 320 uA for a 5 ns pbias settling and a quiet diode} 240 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 300 0 0 {name=MP3
W=23.1
L=1
nf=3
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 330 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 440 300 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 480 270 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {55 units: an eighth of the reference current into MN1} 500 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 300 0 0 {name=MN1
W=8
L=2
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 270 0 0 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 700 300 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 740 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {senses its own VGS across R1, so I = VGS(MN1)/R1} 760 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 300 0 0 {name=MN2
W=80
L=1
nf=16
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 270 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 960 300 0 0 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 1000 330 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 1000 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {cascode into R1, wide and lvt: it keeps 0.14 V of VDS at ss and -40 C, the tightest point of the bias} 1020 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1240 300 0 0 {name=R1
L=12.5
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1240 270 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 1240 330 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l19 sig_type=std_logic lab=vss}
T {R1 and R2 in parallel, 2.2 kohm, about 320 uA at tt; xhigh poly is nearly flat over temperature} 1270 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 300 0 0 {name=R2
L=12.5
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 270 0 0 {name=l20 sig_type=std_logic lab=a}
C {lab_pin.sym} 1500 330 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {two strips, not one short one: the kit's xhigh model has a voltage coefficient that grows as the strip shortens} 1530 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=CB model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l23 sig_type=std_logic lab=b}
C {lab_pin.sym} 200 530 0 0 {name=l24 sig_type=std_logic lab=vss}
T {3 pF dominant pole on b: with 1 pF the VGS/R loop still rang at about 50 MHz} 230 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 500 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 470 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 530 0 0 {name=l26 sig_type=std_logic lab=pbias}
T {pbias held to vdd so the DAC current follows supply steps} 490 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=MIP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 530 0 0 {name=l27 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 500 0 0 {name=l28 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 470 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 500 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {enable inverter} 760 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=MIN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 470 0 0 {name=l31 sig_type=std_logic lab=enb}
C {lab_pin.sym} 960 500 0 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 1000 530 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 500 0 0 {name=l34 sig_type=std_logic lab=vss}
T {enable inverter} 1020 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 500 0 0 {name=MPE
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 530 0 0 {name=l35 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 500 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 470 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 500 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {en low parks pbias at vdd, DAC off} 1280 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MNE
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 470 0 0 {name=l39 sig_type=std_logic lab=b}
C {lab_pin.sym} 1480 500 0 0 {name=l40 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 530 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l42 sig_type=std_logic lab=vss}
T {en low holds b at vss, core off} 1540 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPL
W=0.42
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 730 0 0 {name=l43 sig_type=std_logic lab=s}
C {lab_pin.sym} 180 700 0 0 {name=l44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 670 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {weak load on s, 1 to 2 uA: the only current the start-up keeps once the core runs} 240 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 700 0 0 {name=MNL
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 670 0 0 {name=l47 sig_type=std_logic lab=s}
C {lab_pin.sym} 440 700 0 0 {name=l48 sig_type=std_logic lab=enb}
C {lab_pin.sym} 480 730 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 700 0 0 {name=l50 sig_type=std_logic lab=vss}
T {holds s low while disabled} 500 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 700 0 0 {name=MNS
W=4
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 670 0 0 {name=l51 sig_type=std_logic lab=s}
C {lab_pin.sym} 700 700 0 0 {name=l52 sig_type=std_logic lab=a}
C {lab_pin.sym} 740 730 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 700 0 0 {name=l54 sig_type=std_logic lab=vss}
T {sense: trips at a = 0.41 to 0.54 V over the corners, at least 0.1 V below the operating point, and tracks MN1} 760 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 700 0 0 {name=MKP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 730 0 0 {name=l55 sig_type=std_logic lab=k}
C {lab_pin.sym} 960 700 0 0 {name=l56 sig_type=std_logic lab=s}
C {lab_pin.sym} 1000 670 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 700 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {kick driver} 1020 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 700 0 0 {name=MKN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 670 0 0 {name=l59 sig_type=std_logic lab=k}
C {lab_pin.sym} 1220 700 0 0 {name=l60 sig_type=std_logic lab=s}
C {lab_pin.sym} 1260 730 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 700 0 0 {name=l62 sig_type=std_logic lab=vss}
T {kick driver} 1280 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MPK
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 730 0 0 {name=l63 sig_type=std_logic lab=b}
C {lab_pin.sym} 1480 700 0 0 {name=l64 sig_type=std_logic lab=k}
C {lab_pin.sym} 1520 670 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 700 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {kick: lifts b from zero current; gate at vdd once a has risen, so fully off} 1540 720 0 0 0.15 0.15 {}
C {capa.sym} 200 900 0 0 {name=CW1
m=1
value=60f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 870 0 0 {name=l67 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 200 930 0 0 {name=l68 sig_type=std_logic lab=vss}
T {wire estimate: pbias across the DAC array} 230 920 0 0 0.15 0.15 {}
C {capa.sym} 460 900 0 0 {name=CW2
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 460 870 0 0 {name=l69 sig_type=std_logic lab=a}
C {lab_pin.sym} 460 930 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire estimate: a to MNS} 490 920 0 0 0.15 0.15 {}
