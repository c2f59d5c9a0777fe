v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -420 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -440 0 0 {name=p3 lab=ckin}
C {devices/opin.sym} -400 -460 0 0 {name=p4 lab=ckout}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=modin}
C {devices/opin.sym} -400 -500 0 0 {name=p6 lab=modout}
C {devices/ipin.sym} -400 -520 0 0 {name=p7 lab=p}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=fa_x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=fa_t}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {state a: clocked pull-up next to fa_x, so no charge is shared into it while the clock is high} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=fa_t}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {nand pull-up, minimum} 270 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M3
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 30 0 0 {name=l9 sig_type=std_logic lab=fa_t}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {nand pull-up, minimum} 510 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=fa_x}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {nand pull-down, minimum} 750 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {nand pull-down, minimum} 990 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l21 sig_type=std_logic lab=fa_y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {precharge, minimum} 1230 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 sig_type=std_logic lab=fa_y}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=fa_x}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 sig_type=std_logic lab=fa_n}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {evaluate, minimum} 1470 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 sig_type=std_logic lab=fa_n}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {evaluate foot, minimum} 1710 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M9
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l33 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l34 sig_type=std_logic lab=fa_y}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {output pull-up, twice minimum so it overrides the keeper at ss cold} 1950 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M10
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l37 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l38 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l39 sig_type=std_logic lab=fa_m}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {output pull-down, minimum} 2190 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l41 sig_type=std_logic lab=fa_m}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l42 sig_type=std_logic lab=fa_y}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {output pull-down, minimum} 2430 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 0 0 0 {name=M12
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 30 0 0 {name=l45 sig_type=std_logic lab=fb_x}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l46 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 2660 -30 0 0 {name=l47 sig_type=std_logic lab=fb_t}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {swallow: clocked pull-up next to fb_x, so no charge is shared into it while the clock is high} 2670 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M13
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 0 {name=l49 sig_type=std_logic lab=fb_t}
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=ckout}
C {devices/lab_pin.sym} 20 170 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {nand pull-up, minimum} 30 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=M14
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 230 0 0 {name=l53 sig_type=std_logic lab=fb_t}
C {devices/lab_pin.sym} 220 200 0 0 {name=l54 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 260 170 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {nand pull-up, minimum} 270 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=M15
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 230 0 0 {name=l57 sig_type=std_logic lab=fb_t}
C {devices/lab_pin.sym} 460 200 0 0 {name=l58 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 500 170 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {nand pull-up, minimum} 510 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M16
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 170 0 0 {name=l61 sig_type=std_logic lab=fb_x}
C {devices/lab_pin.sym} 700 200 0 0 {name=l62 sig_type=std_logic lab=ckout}
C {devices/lab_pin.sym} 740 230 0 0 {name=l63 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 740 200 0 0 {name=l64 sig_type=std_logic lab=vss}
T {nand pull-down, minimum} 750 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M17
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 170 0 0 {name=l65 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 940 200 0 0 {name=l66 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 980 230 0 0 {name=l67 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l68 sig_type=std_logic lab=vss}
T {nand pull-down, minimum} 990 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M18
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l69 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l70 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l72 sig_type=std_logic lab=vss}
T {nand pull-down, minimum} 1230 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=M19
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l73 sig_type=std_logic lab=fb_y}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l74 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {precharge, minimum} 1470 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=M20
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l77 sig_type=std_logic lab=fb_y}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l78 sig_type=std_logic lab=fb_x}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l79 sig_type=std_logic lab=fb_n}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {evaluate, minimum} 1710 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=M21
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 170 0 0 {name=l81 sig_type=std_logic lab=fb_n}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l82 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 1940 230 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l84 sig_type=std_logic lab=vss}
T {evaluate foot, minimum} 1950 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 200 0 0 {name=M22
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 230 0 0 {name=l85 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l86 sig_type=std_logic lab=fb_y}
C {devices/lab_pin.sym} 2180 170 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {output pull-up, twice minimum so it overrides the keeper at ss cold} 2190 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M23
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l89 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l90 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l91 sig_type=std_logic lab=fb_m}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {output pull-down, minimum} 2430 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 200 0 0 {name=M24
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 170 0 0 {name=l93 sig_type=std_logic lab=fb_m}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l94 sig_type=std_logic lab=fb_y}
C {devices/lab_pin.sym} 2660 230 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 200 0 0 {name=l96 sig_type=std_logic lab=vss}
T {output pull-down, minimum} 2670 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M25
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 0 {name=l97 sig_type=std_logic lab=ckout}
C {devices/lab_pin.sym} -20 400 0 0 {name=l98 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 20 370 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {drives the next cell's eight clock gates} 30 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=M26
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 370 0 0 {name=l101 sig_type=std_logic lab=ckout}
C {devices/lab_pin.sym} 220 400 0 0 {name=l102 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 260 430 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 400 0 0 {name=l104 sig_type=std_logic lab=vss}
T {drives the next cell's eight clock gates} 270 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=M27
L=2.0
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 430 0 0 {name=l105 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 460 400 0 0 {name=l106 sig_type=std_logic lab=ckout}
C {devices/lab_pin.sym} 500 370 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 400 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {weak keeper, holds ab while the clock is low, L = 2 so stage 3 overrides it} 510 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M28
L=2.0
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 370 0 0 {name=l109 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 700 400 0 0 {name=l110 sig_type=std_logic lab=ckout}
C {devices/lab_pin.sym} 740 430 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 400 0 0 {name=l112 sig_type=std_logic lab=vss}
T {weak keeper, holds ab while the clock is low, L = 2 so stage 3 overrides it} 750 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=M29
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 430 0 0 {name=l113 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 940 400 0 0 {name=l114 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 980 370 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {keeper forward inverter, minimum} 990 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M30
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l117 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l118 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l120 sig_type=std_logic lab=vss}
T {keeper forward inverter, minimum} 1230 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 400 0 0 {name=M31
L=2.0
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l121 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l122 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {weak keeper, holds bb while the clock is low, L = 2 so stage 3 overrides it} 1470 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=M32
L=2.0
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 370 0 0 {name=l125 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l126 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 400 0 0 {name=l128 sig_type=std_logic lab=vss}
T {weak keeper, holds bb while the clock is low, L = 2 so stage 3 overrides it} 1710 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 400 0 0 {name=M33
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 430 0 0 {name=l129 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l130 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 1940 370 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 400 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {nand pull-up, minimum} 1950 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 400 0 0 {name=M34
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 430 0 0 {name=l133 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l134 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 2180 370 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {nand pull-up, minimum} 2190 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M35
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l137 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l138 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {nand pull-up, minimum} 2430 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 400 0 0 {name=M36
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 370 0 0 {name=l141 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l142 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 2660 430 0 0 {name=l143 sig_type=std_logic lab=sm1}
C {devices/lab_pin.sym} 2660 400 0 0 {name=l144 sig_type=std_logic lab=vss}
T {nand pull-down, minimum} 2670 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M37
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 0 {name=l145 sig_type=std_logic lab=sm1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l146 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 20 630 0 0 {name=l147 sig_type=std_logic lab=sm2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l148 sig_type=std_logic lab=vss}
T {nand pull-down, minimum} 30 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=M38
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 570 0 0 {name=l149 sig_type=std_logic lab=sm2}
C {devices/lab_pin.sym} 220 600 0 0 {name=l150 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 260 630 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 600 0 0 {name=l152 sig_type=std_logic lab=vss}
T {nand pull-down, minimum} 270 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=M39
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 630 0 0 {name=l153 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 460 600 0 0 {name=l154 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 500 570 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 600 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {minimum, one nand input load} 510 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M40
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 570 0 0 {name=l157 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 700 600 0 0 {name=l158 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 740 630 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 600 0 0 {name=l160 sig_type=std_logic lab=vss}
T {minimum, one nand input load} 750 640 0 0 0.15 0.15 {}
C {devices/capa.sym} 960 600 0 0 {name=C1
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 570 0 0 {name=l161 sig_type=std_logic lab=ckout}
C {devices/lab_pin.sym} 960 630 0 0 {name=l162 sig_type=std_logic lab=vss}
T {estimate: wire to the next cell} 980 640 0 0 0.15 0.15 {}
