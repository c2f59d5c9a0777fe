# Logic misses setup in the stock OpenROAD flow

The first run of the flow bench (`benches/flow.py`, the logic through the stock OpenROAD flow on sky130hd at 50 MHz with a 5 % derate) routed cleanly (0 violations) and met hold (+0.149 ns at the fast corner), but missed setup by 29.6 ns at the slow corner and 4.6 ns at the fast one. The worst path starts at the TDC code, which is valid 3 ns after the falling edge of `clk`, and runs through `tdc_decode`, `phase_detect`, `pi_filter` (a 24 by 4 multiply, 30-bit sums and a clamp) and `sigma_delta` into `fine_held` at the next rising edge. At the slow corner that logic takes about 36 ns against a window of about 7 ns. Even a whole cycle from `gray_sync` to `fine_held` missed by about 12.6 ns before repair. The RTL was written and tested at the behavioural level, where any amount of arithmetic fits in a cycle.

Not mended yet. The fix is to register the TDC code first and pipeline the filter update (register the proportional and integral sums, then limit and hold the code a cycle later), and to carry the extra cycles of loop delay into the model and the cocotb cases, whose bandwidth and peaking rows would then be checked again.
