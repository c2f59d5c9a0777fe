# Transistor loop at tt ending before lock

In the first whole transistor loop that ran to its end at tt (N = 24), the phase error fell from the preset 200 ps to about −60 ps in five reference cycles, then the feedback edge moved ahead of the reference and the TDC read its low end (count 0) for about 95 cycles. The fine code was pulled down from 57 to 46 during that time, and the phase came back to within 10 ps of zero 2.5 µs after the start. The 130-cycle run ended before 32 good samples could qualify lock, so the loop bench found no 64 locked cycles.

The preset codes had been corrected from three pre-runs, and the last one measured the DCO 0.04 % fast over the 100 ns before the reference started. The loop then needed eleven fine codes less, about 0.45 %, so most likely the DCO was still speeding up as the bias settled after the coarse code had been moved from 7 to 10. That was not measured directly. With the TDC saturated, the loop slews only by the integral gain, about 0.09 codes a cycle at this K.

The fix is not made. The bias has to settle faster or the loop has to start later (the pre-runs then cost more), and the pull-in from a saturated TDC wants the acquisition gear that the sequencer's FREQ state will bring. The lock transient plot shows this run.
