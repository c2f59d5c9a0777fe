* thiquad analog top

.subckt thiquad vdd vss ref_in out_i out_q en
+ c4 c3 c2 c1 c0
+ f7 f6 f5 f4 f3 f2 f1 f0
+ t7 t6 t5 t4 t3 t2 t1 t0
+ m3 m2 m1 m0 chop
+ clk_logic fb
+ tdc_q15 tdc_q14 tdc_q13 tdc_q12 tdc_q11 tdc_q10 tdc_q9 tdc_q8
+ tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0
+ qdec

* REFERENCE
xrefbuf vdd vss ref_in ref clk_logic refbuf

* OSCILLATOR
xbias vdd vss en pbias bias
xdac vdd vss pbias c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 vtop dco_dac
xring vtop vss en ring dco_ring
xsplit vdd vss vtop ring ck ckb splitter
xskew vdd vss ck ckb t7 t6 t5 t4 t3 t2 t1 t0 ckt ckbt skew_adj

* QUADRATURE DIVIDER AND OUTPUTS
xdiv vdd vss ckt ckbt i ib q qb divider
xout vdd vss i ib q qb out_i out_q fbtap outbuf

* FEEDBACK AND PHASE DETECTION
xfbdiv vdd vss fbtap m3 m2 m1 m0 fb fbdiv
xtdc vdd vss ref fb tdc_q15 tdc_q14 tdc_q13 tdc_q12 tdc_q11 tdc_q10 tdc_q9 tdc_q8
+ tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0 tdc

* QUADRATURE DETECTOR
xquad vdd vss out_i out_q chop quad_x quad_xb quad_det
xcomp vdd vss ref quad_x quad_xb qdec qdecb strongarm
.ends thiquad
