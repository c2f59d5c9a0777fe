* pfet of 7 um as one finger and as four, at the same bias
vdd vdd 0 1.8
vg g 0 0
xone d1 g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1
xfour d4 g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=4
vd1 d1 0 0.9
vd4 d4 0 0.9
.control
op
let one = i(vd1)
let four = i(vd4)
print one four
.endc
.end
