* Bench models of the oscillator and dividers for the loop's settling run
* They are event-driven but for the feedback divider's last cell: the analog solver sees the code nets
* going in and that cell's edges. The loop bench fits them to the corner's settled DCO band table.

* DCO, DIVIDER AND FEEDBACK DIVIDER
* dco_ghz is the DCO frequency in GHz, less 0.1, from the code nets. The offset keeps the
* oscillator's frequency positive before the first evaluation of its control. The divider and the
* first two cells of the feedback divider are digital, and the last cell is the transistor div23,
* driven as in the TDC bench, so the TDC's stop input sees the feedback divider's own edge. With a
* kit inverter there instead, the stop edge was six times faster and the TDC's thresholds sat about
* 35 ps later than on its bench. The last cell divides by 2 + swallow, so modulus / (2 + swallow)
* must be whole (moduli 8, 10 and 12).
.subckt divider_chain_model dco_ghz fb vdd_logic modulus=12 swallow=1 delay=100p vhigh=1.8
adco dco_ghz dco_d dco
.model dco d_osc cntl_array=[0 10] freq_array=[0.1e9 10.1e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-15 fall_delay=1e-15
adivider dco_d i_d by_two
.model by_two d_fdiv div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-15 fall_delay=1e-15
afirst i_d c2_d first_cells
.model first_cells d_fdiv div_factor={modulus / (2 + swallow)} high_cycles={floor(modulus / (4 + 2 * swallow))}
+ i_count=0 rise_delay=1e-15 fall_delay=1e-15
adelay c2_d c2_late path
.model path d_buffer rise_delay={delay} fall_delay={delay}
abridge [c2_late] [c2_drive] bridge
.model bridge dac_bridge out_low=0 out_high={vhigh} t_rise=40p t_fall=40p
rdrive c2_drive c2 2k
xlast vdd_logic 0 c2 fb vdd_logic unused swallow_level div23
vswallow swallow_level 0 {swallow * vhigh}
.ends divider_chain_model
