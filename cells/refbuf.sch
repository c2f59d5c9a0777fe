v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -420 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -440 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -460 0 0 {name=p4 lab=out}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {small first stage, little crowbar current on the slow pad edge} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {small first stage, little crowbar current on the slow pad edge} 270 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M3
L=0.15
W=5.04
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 30 0 0 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives both TDC rails and the comparator clock} 510 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4
L=0.15
W=2.52
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {drives both TDC rails and the comparator clock} 750 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M5
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 30 0 0 {name=l17 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {minimum, logic clock branch} 990 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {minimum, logic clock branch} 1230 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M7
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l25 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {minimum, drives the logic clock buffer} 1470 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {minimum, drives the logic clock buffer} 1710 40 0 0 0.15 0.15 {}
C {devices/capa.sym} 1920 0 0 0 {name=C1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire estimate, to the TDC and the comparator} 1940 40 0 0 0.15 0.15 {}
C {devices/capa.sym} 2160 0 0 0 {name=C2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l35 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire estimate, to the logic clock} 2180 40 0 0 0.15 0.15 {}
