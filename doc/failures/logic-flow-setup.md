# Logic misses setup in the stock OpenROAD flow

The first run of the flow bench (`benches/flow.py`, the logic through the stock OpenROAD flow on sky130hd at 50 MHz with a 5 % derate) routed cleanly (0 violations) and met hold (+0.149 ns at the fast corner), but missed setup by 29.6 ns at the slow corner and 4.6 ns at the fast one. The CI run of commit ba2937a, with the 8-bit trim, gave −28.44 and −4.14 ns. The worst path started at the TDC code, valid 3 ns after the falling edge of `clk`, and ran through `tdc_decode`, `phase_detect`, `pi_filter` (a 24 by 4 multiply, 30-bit sums and a clamp) and `sigma_delta` into `fine_held` at the next rising edge. At the slow corner that logic took about 36 ns against a window of about 7 ns. The RTL had been written and tested at the behavioural level, where any amount of arithmetic fits in a cycle.

The fix registers the TDC code on the first rising edge after the reference edge, before any arithmetic, and registers the feedback count's step alongside it, so the sequencer sees every sample one cycle later and unchanged. The path from that register to the fine code then has a whole cycle, and it is written for speed:

- the saturation flags come from the code itself, and the error is the count's low bits with bit 3 inverted;
- the error's two radix-4 Booth digits select 0, 1 or 2 times kp, with no multiplier;
- the integrator, the proportional term, the offset, the jump and the ΣΔ residue meet in one sum, which is clamped after the residue is added;
- the integral increment is registered and reaches the integrator a cycle later.

Two flow settings followed. The kit's full-adder cells are no longer mapped from the sums: in the flow's synthesis of commit 97f71d3, timed before placement with OpenSTA at the slow corner, they formed ripple chains that left the worst path at −8.0 ns, against +4.4 ns with the gates ABC maps the prefix adders to. The repair is no longer limited to the worst 5 % of endpoints (`TNS_END_PERCENT`), which had been set because repairing every failing endpoint of the old path ran past 10 minutes.

The flow bench at commit 97f71d3 gives +1.31 ns of setup slack at the slow corner and +4.67 ns at the fast one, +0.137 ns of hold and 0 routing violations, with 6487 cells and 748 flip-flops; its worst setup path is still the TDC code to `fine_held`. The code computed from a sample now reaches the DCO 1.5 reference cycles after its reference edge, and the integral term 3.5; the acquisition gains were retuned for that (failure note on the acquisition gear with the pipelined update), and α and β are 22/256 and 15/8192.
