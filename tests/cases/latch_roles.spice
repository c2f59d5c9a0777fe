* divider, extracted by Magic
.subckt divider vdd vss ck ckb i ib q qb
X0 vdd gl1 ib vdd sky130_fd_pr__pfet_01v8 ad=2.088 pd=14.98 as=2.088 ps=14.98 w=7.2 l=0.15
X1 ib gl1 vdd vdd sky130_fd_pr__pfet_01v8 ad=2.088 pd=14.98 as=2.088 ps=14.98 w=7.2 l=0.15
X2 vdd i ib vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X3 tail1 qb ib vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X4 vdd gl1 i vdd sky130_fd_pr__pfet_01v8 ad=2.088 pd=14.98 as=2.088 ps=14.98 w=7.2 l=0.15
X5 i ib vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X6 i q tail1 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16
+ ps=8.58 w=4 l=0.15
X7 tail1 gt1 vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X8 qb ib tail2 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X9 q i tail2 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X10 ck gt1 sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X11 gt1 bn vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5
Cw0 ib vss 4.1e-15
Cw1 i ib 2.2e-16
Cw2 i vss 3.9e-15
.ends divider
