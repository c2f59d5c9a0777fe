# Transistor loop at tt ending before lock

In the first whole transistor loop that ran to its end at tt (N = 24), the phase error fell from the preset 200 ps through zero in four reference cycles, and the feedback edge kept moving ahead of the reference to −635 ps while the TDC read its low end (count 0) for about 95 cycles. The fine code was pulled down from 57 to 46 during that time, and the phase came back to within 10 ps of zero 2.5 µs after the start. The 130-cycle run ended before 32 good samples could qualify lock, so the loop bench found no 64 locked cycles.

The preset codes had been corrected from three pre-runs, and the last one measured the DCO 0.04 % fast over the 100 ns before the reference started. The loop then needed eleven fine codes less, about 0.45 %, so most likely the DCO was still speeding up as the bias settled after the coarse code had been moved from 7 to 10. That was not measured directly. With the TDC saturated, the loop slews only by the integral gain, about 0.09 codes a cycle at this K.

The fix is not made. The bias has to settle faster or the loop has to start later (the pre-runs then cost more), and the pull-in from a saturated TDC wants the acquisition gear that the sequencer's FREQ state will bring. The lock transient plot shows this run.

The loop bench itself stopped with an error on that run instead of reporting the miss. It paired each feedback edge with the reference edge before it, so every early edge was dropped and too few cycles were left for the verdict. It now pairs each feedback edge with the nearest reference edge within half a period, and the same waveforms give `locked = 0` with a worst error of 526 ps over the last 64 cycles. The power figure is printed only for a locked run, since its row is the supply in lock.
