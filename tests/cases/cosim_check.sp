thiquad_cosim bridge and plusarg check
* Run from the project root after make rtl. At 1.19 us the outputs must read
* en 1, coarse 20, fine 150, trim 170, chop 0, m 10 and lock 1.
.model adc1 adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model dac1 dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p
.model vlog d_cosim simulation="ivlng" sim_args=["build/rtl/thiquad_cosim" "+coarse=20" "+fine=150" "+trim=170" "+m=10" "+k=84"]
vhi hi 0 1.8
vrst rst_n 0 pwl(0 0 1n 0 1.1n 1.8)
vclk clk 0 pulse(1.8 0 30n 100p 100p 9.9n 20n)
vfb fb 0 pulse(0 1.8 30.25n 100p 100p 4n 20n)
vq qdec 0 0
vt0 t0 0 1.8
vt1 t1 0 1.8
vt2 t2 0 1.8
vt3 t3 0 1.8
vt4 t4 0 1.8
vt5 t5 0 1.8
vt6 t6 0 1.8
vt7 t7 0 1.8
vt8 t8 0 0
vt9 t9 0 0
vt10 t10 0 0
vt11 t11 0 0
vt12 t12 0 0
vt13 t13 0 0
vt14 t14 0 0
vt15 t15 0 0
aadc [rst_n clk fb qdec t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] [d_rst_n d_clk d_fb d_qdec d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] adc1
acos [d_rst_n d_clk d_fb d_qdec d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [o_en o_c4 o_c3 o_c2 o_c1 o_c0 o_f7 o_f6 o_f5 o_f4 o_f3 o_f2 o_f1 o_f0 o_r7 o_r6 o_r5 o_r4 o_r3 o_r2 o_r1 o_r0 o_chop o_m3 o_m2 o_m1 o_m0 o_lock] vlog
adac [o_en o_c4 o_c3 o_c2 o_c1 o_c0 o_f7 o_f6 o_f5 o_f4 o_f3 o_f2 o_f1 o_f0 o_r7 o_r6 o_r5 o_r4 o_r3 o_r2 o_r1 o_r0 o_chop o_m3 o_m2 o_m1 o_m0 o_lock] [v_en v_c4 v_c3 v_c2 v_c1 v_c0 v_f7 v_f6 v_f5 v_f4 v_f3 v_f2 v_f1 v_f0 v_r7 v_r6 v_r5 v_r4 v_r3 v_r2 v_r1 v_r0 v_chop v_m3 v_m2 v_m1 v_m0 v_lock] dac1
rl_en v_en 0 1meg
rl_c4 v_c4 0 1meg
rl_c3 v_c3 0 1meg
rl_c2 v_c2 0 1meg
rl_c1 v_c1 0 1meg
rl_c0 v_c0 0 1meg
rl_f7 v_f7 0 1meg
rl_f6 v_f6 0 1meg
rl_f5 v_f5 0 1meg
rl_f4 v_f4 0 1meg
rl_f3 v_f3 0 1meg
rl_f2 v_f2 0 1meg
rl_f1 v_f1 0 1meg
rl_f0 v_f0 0 1meg
rl_r7 v_r7 0 1meg
rl_r6 v_r6 0 1meg
rl_r5 v_r5 0 1meg
rl_r4 v_r4 0 1meg
rl_r3 v_r3 0 1meg
rl_r2 v_r2 0 1meg
rl_r1 v_r1 0 1meg
rl_r0 v_r0 0 1meg
rl_chop v_chop 0 1meg
rl_m3 v_m3 0 1meg
rl_m2 v_m2 0 1meg
rl_m1 v_m1 0 1meg
rl_m0 v_m0 0 1meg
rl_lock v_lock 0 1meg
.control
set num_threads=1
tran 20p 1.2u
meas tran en find v(v_en) at=1.19u
meas tran c4 find v(v_c4) at=1.19u
meas tran c3 find v(v_c3) at=1.19u
meas tran c2 find v(v_c2) at=1.19u
meas tran c1 find v(v_c1) at=1.19u
meas tran c0 find v(v_c0) at=1.19u
meas tran f7 find v(v_f7) at=1.19u
meas tran f6 find v(v_f6) at=1.19u
meas tran f5 find v(v_f5) at=1.19u
meas tran f4 find v(v_f4) at=1.19u
meas tran f3 find v(v_f3) at=1.19u
meas tran f2 find v(v_f2) at=1.19u
meas tran f1 find v(v_f1) at=1.19u
meas tran f0 find v(v_f0) at=1.19u
meas tran r7 find v(v_r7) at=1.19u
meas tran r6 find v(v_r6) at=1.19u
meas tran r5 find v(v_r5) at=1.19u
meas tran r4 find v(v_r4) at=1.19u
meas tran r3 find v(v_r3) at=1.19u
meas tran r2 find v(v_r2) at=1.19u
meas tran r1 find v(v_r1) at=1.19u
meas tran r0 find v(v_r0) at=1.19u
meas tran chop find v(v_chop) at=1.19u
meas tran m3 find v(v_m3) at=1.19u
meas tran m2 find v(v_m2) at=1.19u
meas tran m1 find v(v_m1) at=1.19u
meas tran m0 find v(v_m0) at=1.19u
meas tran lock find v(v_lock) at=1.19u
meas tran lock_early find v(v_lock) at=0.5u
.endc
.end
