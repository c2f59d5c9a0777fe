v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNtail W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tail switch, sets the integration current} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNinp W=1.0 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {small input pair, L = 0.3 for matching, low kickback on the 2 pF filter node} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNinn W=1.0 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {small input pair, L = 0.3 for matching, low kickback on the 2 pF filter node} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNl W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cross-coupled n, regeneration} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNr W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cross-coupled n, regeneration} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPl W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l21 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cross-coupled p, regeneration} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MPr W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l25 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {cross-coupled p, regeneration} 1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MPol W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l29 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {precharge on clk low, minimum size} 2280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPor W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 170 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {precharge on clk low, minimum size} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=MPfl W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l37 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 300 200 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 340 170 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {precharges the inner node too, so no charge is left from the last decision} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=MPfr W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 1 {name=l41 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 620 200 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 660 170 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {precharges the inner node too, so no charge is left from the last decision} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MNbp W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l45 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 940 200 0 0 {name=l46 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 980 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {buffer, so the core sees the same load whatever the latch holds} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 200 0 0 {name=MPbp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l49 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l50 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {buffer, so the core sees the same load whatever the latch holds} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNbn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l53 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l54 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {buffer, so the core sees the same load whatever the latch holds} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 200 0 0 {name=MPbn W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l57 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l58 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {buffer, so the core sees the same load whatever the latch holds} 1960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 200 0 0 {name=MPsp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l61 sig_type=std_logic lab=stack_p}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l62 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {NOR latch, series p at twice minimum} 2280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPsp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l65 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 20 370 0 1 {name=l67 sig_type=std_logic lab=stack_p}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {NOR latch, series p at twice minimum} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MNsp0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l69 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 300 400 0 0 {name=l70 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 340 430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {NOR latch, minimum n} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MNsp1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l73 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 400 0 0 {name=l74 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 660 430 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 400 0 1 {name=l76 sig_type=std_logic lab=vss}
T {NOR latch, minimum n} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=MPsn0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 430 0 1 {name=l77 sig_type=std_logic lab=stack_n}
C {devices/lab_pin.sym} 940 400 0 0 {name=l78 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 980 370 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {NOR latch, series p at twice minimum} 1000 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 400 0 0 {name=MPsn1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l81 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l82 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l83 sig_type=std_logic lab=stack_n}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {NOR latch, series p at twice minimum} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNsn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l85 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l86 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l88 sig_type=std_logic lab=vss}
T {NOR latch, minimum n} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=MNsn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l89 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l90 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {NOR latch, minimum n} 1960 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 400 0 0 {name=Cwire_outp value=2f m=1}
C {devices/lab_pin.sym} 2240 370 0 0 {name=l93 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2240 430 0 0 {name=l94 sig_type=std_logic lab=vss}
T {wire estimate} 2280 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=Cwire_outn value=2f m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l95 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 630 0 0 {name=l96 sig_type=std_logic lab=vss}
T {wire estimate} 40 640 0 0 0.2 0.2 {}
T {outp is high when inp > inn at the clk rising edge, and the NOR latch holds it through the precharge.} -400 -160 0 0 0.25 0.25 {}
