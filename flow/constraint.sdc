source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name clk -period 20.0 [get_ports clk]
# fb is fbtap divided by M (8 to 12): 50 MHz in lock, and below 94 MHz at the fbdiv bench's 750 MHz
create_clock -name fb -period 10.0 [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# CLOCK GATES
# The idle blocks' registers are clocked through the kit's integrated gates (dlclkp). No clock is
# created at the gates, because clk propagates through the cell's CLK to GCLK arc and every gated
# register stays on clk. The cell's own setup and hold checks time each enable against clk.

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
set outside [at_mean_arrival clk]
# The logic has no reset synchroniser, so rst_n is released on clk like the bus
set bus_inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay {*}$outside -max 4.0 $bus_inputs
set_input_delay {*}$outside -min 0.5 $bus_inputs

# The TDC and the quadrature comparator decide on the reference's rising edge, which is clk's
# falling edge, and their latches hold the result until the next one; 3 ns covers the TDC's
# 16-LSB window (0.62 ns at ss) and the samplers' latches
set decided_inputs [get_ports {tdc_q[*] qdec}]
set_input_delay {*}$outside -clock_fall -max 3.0 $decided_inputs
set_input_delay {*}$outside -clock_fall -min 0.0 $decided_inputs

set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# CROSSINGS
# The Gray count of fb is read through two flops on clk; its bits may arrive at most one fb period apart
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]
# rst_n releases the fb counter at any fb phase; only the count's changes are used, so a lost first edge is harmless
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb]
