# Divider resting in a common-mode state

The first divider could settle with both I outputs high and both Q outputs low, and running clocks did not move it out of that state. The benches and the loop deck hid this with an .ic. A start from the symmetric operating point at 1.2 GHz did not divide at any corner (at tt it ended in that state), and at ff the divider fell into it at 0.6 GHz even when it was started divided.

The cause is common-mode gain. In common mode the two latches form a loop with two inversions, so the loop has a second pair of stable points whenever the gain of one latch from input common mode to output common mode is above one. With the clocks DC-coupled at vdd/2 the tail sat in triode (0.15 V at tt), so the input pair drove the output common mode almost as hard as the differential output. A DC sweep of one latch with both inputs tied gave a common-mode slope of 1.5 at tt, 2.3 at ff, 2.4 at sf and 3.1 at ss and -40 C, with three crossings of g(g(v)) = v in each. The same ratioed sizing also moved the held output level from 0.75 V (sf) to 1.63 V (fs), which is why gm5 RO went above one at sf. Note that in the kit's sf corner the nMOS is the faster device (lower threshold, higher mobility and saturation velocity) and the pMOS the slower one.

The fix changed how the latches are biased and kept the latch itself:

- Both clocks are AC-coupled into each latch through kit MIM capacitors. The tail gates are biased from a diode, and the load gates from a pMOS diode fed by a copy of the same current, so the idle tail and load currents are set by device ratios and no longer by the n/p strength of the corner.
- The tail idles near threshold and receives almost the whole clock swing (class B), while the loads receive about 60 % of it. With the clocks held, the loads can carry more than half the tail current, so the outputs sit high with the XCPP off. In the sensing phase the tail wins and the pair steers. In the holding phase the tail is cut off.
- The symmetric start now divides at every corner and crossing, and every lock run of the divider bench starts from the symmetric operating point with no .ic.
