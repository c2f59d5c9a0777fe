* Behavioural bench models of the Thiquad blocks, for loop bring-up and the two-run fallback
* Each model has the ports of the block or blocks it stands for. The loop script sets the
* parameters from the corner's benches. XSPICE reads brackets as vectors, so bus ports are
* named without them here.

* OSCILLATOR: bias, dco_dac, dco_ring, splitter and skew_adj
.subckt dco_model vdd vss en c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 ckt ckbt
+ f_base=1.2e9 f_fine=6e5 f_coarse=6e7
* Control voltage: code offset from coarse 16, fine 128, in fine steps
bcode code 0 v = max(-1900, {f_coarse/f_fine}*(16*u(v(c4)-0.9) + 8*u(v(c3)-0.9) + 4*u(v(c2)-0.9)
+ + 2*u(v(c1)-0.9) + u(v(c0)-0.9) - 16)
+ + 128*u(v(f7)-0.9) + 64*u(v(f6)-0.9) + 32*u(v(f5)-0.9) + 16*u(v(f4)-0.9)
+ + 8*u(v(f3)-0.9) + 4*u(v(f2)-0.9) + 2*u(v(f1)-0.9) + u(v(f0)-0.9) - 128)
rcode code 0 1meg
adco code dco_d dco
.model dco d_osc cntl_array=[-1900 1900] freq_array=[{f_base-1900*f_fine} {f_base+1900*f_fine}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
adcob dco_d dcob_d inverter
aout [dco_d dcob_d] [ckt ckbt] clock_out
.model clock_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p
.model inverter d_inverter rise_delay=1p fall_delay=1p
.ends dco_model

* DIVIDER: two toggles, I on ck rising, Q on ckb rising
.subckt divider_model vdd vss ck ckb i ib q qb
ain [ck ckb] [ck_d ckb_d] bridge_in
adivi high_d high_d ck_d low_d low_d i_d ib_d toggle
adivq high_d high_d ckb_d low_d low_d q_d qb_d toggle
ahigh high_d high
alow low_d low
aout [i_d ib_d q_d qb_d] [i ib q qb] bridge_out
.model toggle d_jkff clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p
.model high d_pullup
.model low d_pulldown
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.ends divider_model

* FEEDBACK DIVIDER: divide by the modulus, fixed delay
.subckt fbdiv_model vdd vss ckin m3 m2 m1 m0 fb modulus=12 fb_delay=200p
ain [ckin] [ckin_d] bridge_in
adivide ckin_d fb_early divide
.model divide d_fdiv div_factor={modulus} high_cycles={modulus/2} i_count=0 rise_delay=1p fall_delay=1p
adelay fb_early fb_d delay
.model delay d_buffer rise_delay={fb_delay} fall_delay={fb_delay}
aout [fb_d] [fb] bridge_out
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.ends fbdiv_model

* TDC: 16 delay stages of one LSB, sampled on stop
.subckt tdc_model vdd vss start stop q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lsb=30p
ain [start stop] [tap0 stop_d] bridge_in
atap1 tap0 tap1 stage
atap2 tap1 tap2 stage
atap3 tap2 tap3 stage
atap4 tap3 tap4 stage
atap5 tap4 tap5 stage
atap6 tap5 tap6 stage
atap7 tap6 tap7 stage
atap8 tap7 tap8 stage
atap9 tap8 tap9 stage
atap10 tap9 tap10 stage
atap11 tap10 tap11 stage
atap12 tap11 tap12 stage
atap13 tap12 tap13 stage
atap14 tap13 tap14 stage
atap15 tap14 tap15 stage
atap16 tap15 tap16 stage
.model stage d_buffer rise_delay={lsb} fall_delay={lsb}
alow low_d low
.model low d_pulldown
asample1 tap1 stop_d low_d low_d s1 ns1 sampler
asample2 tap2 stop_d low_d low_d s2 ns2 sampler
asample3 tap3 stop_d low_d low_d s3 ns3 sampler
asample4 tap4 stop_d low_d low_d s4 ns4 sampler
asample5 tap5 stop_d low_d low_d s5 ns5 sampler
asample6 tap6 stop_d low_d low_d s6 ns6 sampler
asample7 tap7 stop_d low_d low_d s7 ns7 sampler
asample8 tap8 stop_d low_d low_d s8 ns8 sampler
asample9 tap9 stop_d low_d low_d s9 ns9 sampler
asample10 tap10 stop_d low_d low_d s10 ns10 sampler
asample11 tap11 stop_d low_d low_d s11 ns11 sampler
asample12 tap12 stop_d low_d low_d s12 ns12 sampler
asample13 tap13 stop_d low_d low_d s13 ns13 sampler
asample14 tap14 stop_d low_d low_d s14 ns14 sampler
asample15 tap15 stop_d low_d low_d s15 ns15 sampler
asample16 tap16 stop_d low_d low_d s16 ns16 sampler
.model sampler d_dff clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p
aout [s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1]
+ [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] bridge_out
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.ends tdc_model

* REFERENCE BUFFER
.subckt refbuf_model vdd vss in out outb
ain [in] [in_d] bridge_in
ainv in_d inb_d inverter
aout [in_d inb_d] [out outb] bridge_out
.model inverter d_inverter rise_delay=10p fall_delay=10p
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.ends refbuf_model

* OUTPUT BUFFER: bridges into the spine
.subckt outbuf_model vdd vss i q out_i out_q fbtap
ain [i q] [i_d q_d] bridge_in
aout [i_d q_d i_d] [out_i out_q fbtap] bridge_out
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.ends outbuf_model

* QUADRATURE DETECTOR AND COMPARATOR: decision held low
.subckt quad_model vdd vss i q chop clk qdec
rdecision qdec vss 1k
.ends quad_model
