# Late saturated feedback edge read as early

In one transistor loop run with the DCO 12 % slow, the unwrapped detector gave −8 for a feedback edge that was late and saturated the TDC, where a +7 was due.

The TDC line carries the reference itself, so a stop that comes more than half a reference period late samples the reference's falling half and reads count 0, the same code as an early edge. The edge that was lost at that moment reaches the cycle difference only two to three samples later, through the Gray counter's two-flop synchroniser and the register that accumulates it. In between, the sample took the sign of its raw code. The d_cosim deck tests/cases/cosim_late_edge.sp reproduces it with ideal sources and the loop deck's bridge delays: the RTL of the first loop reads −8 at the deck's cycle 5, and cycle 4, whose feedback edge crosses exactly with the logic clock edge, reads right. So the bridges' timing was not the cause. An Icarus bench whose TDC reads 16 for every late stop never produces that count 0, which is why Icarus gave +7 for the same timing.

The fix is in rtl/phase_detect.sv. A saturated sample that jumps straight to the other end of the TDC keeps the sign before the jump for three samples, long enough for the cycle difference to show the lost edge. A true zero crossing that skips the window is then followed three samples late. The accumulated difference is also limited to ±1 cycle, as in a phase-frequency detector, so the loop never has to unwind more than one cycle.

The case is kept in the logic bench (late_saturated_edge_reads_late) and in tests/test_cosim.py, which runs the deck. Note that the cycle log prints count and e at the clock's falling edge, so they are the values that the next rising edge takes.
