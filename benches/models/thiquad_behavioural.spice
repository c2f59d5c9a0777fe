* thiquad behavioural bench model, for loop bring-up and the two-run fallback
* Same ports as the transistor top. The DCO, divider, feedback divider and TDC are
* XSPICE models set by parameters that the loop script fits to the corner's benches.

.subckt thiquad_behavioural vdd vss ref_in out_i out_q en
+ c4 c3 c2 c1 c0
+ f7 f6 f5 f4 f3 f2 f1 f0
+ t6 t5 t4 t3 t2 t1 t0
+ m3 m2 m1 m0 chop
+ clk_logic fb
+ tdc_q15 tdc_q14 tdc_q13 tdc_q12 tdc_q11 tdc_q10 tdc_q9 tdc_q8
+ tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0
+ qdec
+ f_base=1.2e9 f_fine=6e5 f_coarse=6e7 lsb=30p fb_delay=200p modulus=12

* REFERENCE BUFFER
aref [ref_in] [ref_d] bridge_in
aclk ref_d clk_d inverter
aclk_out [clk_d ref_d] [clk_logic ref] bridge_out

* DCO CODE TO FREQUENCY
* The control voltage is the code offset from coarse 16, fine 128, in fine steps.
bcode code 0 v = max(-1900, {f_coarse/f_fine}*(16*u(v(c4)-0.9) + 8*u(v(c3)-0.9) + 4*u(v(c2)-0.9)
+ + 2*u(v(c1)-0.9) + u(v(c0)-0.9) - 16)
+ + 128*u(v(f7)-0.9) + 64*u(v(f6)-0.9) + 32*u(v(f5)-0.9) + 16*u(v(f4)-0.9)
+ + 8*u(v(f3)-0.9) + 4*u(v(f2)-0.9) + 2*u(v(f1)-0.9) + u(v(f0)-0.9) - 128)
rcode code 0 1meg
adco code dco_d dco
.model dco d_osc cntl_array=[-1900 1900] freq_array=[{f_base-1900*f_fine} {f_base+1900*f_fine}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p

* DIVIDE BY TWO
adcob dco_d dcob_d inverter
adivi nc_d nc_d dco_d nc_set nc_reset i_d ib_d toggle
adivq nc_d nc_d dcob_d nc_set nc_reset q_d qb_d toggle
.model toggle d_jkff clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p
ahigh nc_d high
.model high d_pullup
alow1 nc_set low
alow2 nc_reset low
.model low d_pulldown
aout [i_d q_d] [out_i out_q] bridge_out

* FEEDBACK DIVIDER
afbdiv i_d fb_early fbdivide
.model fbdivide d_fdiv div_factor={modulus} high_cycles={modulus/2} i_count=0 rise_delay=1p fall_delay=1p
afbdelay fb_early fb_d fbdelay
.model fbdelay d_buffer rise_delay={fb_delay} fall_delay={fb_delay}
afb_out [fb_d] [fb] bridge_out

* TDC
atap1 ref_d tap1 stage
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
asample1 tap1 fb_d nc_set nc_reset s1 ns1 sampler
asample2 tap2 fb_d nc_set nc_reset s2 ns2 sampler
asample3 tap3 fb_d nc_set nc_reset s3 ns3 sampler
asample4 tap4 fb_d nc_set nc_reset s4 ns4 sampler
asample5 tap5 fb_d nc_set nc_reset s5 ns5 sampler
asample6 tap6 fb_d nc_set nc_reset s6 ns6 sampler
asample7 tap7 fb_d nc_set nc_reset s7 ns7 sampler
asample8 tap8 fb_d nc_set nc_reset s8 ns8 sampler
asample9 tap9 fb_d nc_set nc_reset s9 ns9 sampler
asample10 tap10 fb_d nc_set nc_reset s10 ns10 sampler
asample11 tap11 fb_d nc_set nc_reset s11 ns11 sampler
asample12 tap12 fb_d nc_set nc_reset s12 ns12 sampler
asample13 tap13 fb_d nc_set nc_reset s13 ns13 sampler
asample14 tap14 fb_d nc_set nc_reset s14 ns14 sampler
asample15 tap15 fb_d nc_set nc_reset s15 ns15 sampler
asample16 tap16 fb_d nc_set nc_reset s16 ns16 sampler
.model sampler d_dff clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p
atdc_out [s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1]
+ [tdc_q15 tdc_q14 tdc_q13 tdc_q12 tdc_q11 tdc_q10 tdc_q9 tdc_q8
+ tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0] bridge_out

* QUADRATURE DECISION HELD LOW
aqdec [nc_set] [qdec] bridge_out

* BRIDGES
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
.model inverter d_inverter rise_delay=10p fall_delay=10p
.ends thiquad_behavioural
