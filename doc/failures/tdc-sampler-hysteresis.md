# TDC decisions that follow the previous decision

The TDC's samplers read the same stop-to-start delay differently, depending on what they decided in the cycle before. The TDC bench's walk, run downward (the stop edge 45 ps earlier every cycle), puts every threshold about 7 ps earlier at ss and tt, and 1.5 ps earlier at ff, than the same walk run upward. The TDC bench walks upward only, and the model's TDC has one threshold a bit, taken from that walk.

The loop's settling runs show the same effect. Near the edge between codes 7 and 8, the count falls to 7 only well below the bench's threshold and comes back to 8 only well above it, so every decision in between repeats the previous count. A phase step approaches every threshold from above. Where the runs' falling thresholds sit earlier than the bench's, the runs keep each count longer than the model does, fall faster and undershoot deeper. We took the thresholds from the runs' own decisions (the count that the logic logged against the continuous error of the same cycle), and the shift below is the one range that the decisions allow for all six thresholds that the step crosses on its way down (the upper edges of codes 12 to 8 and the lower edge of code 8).

| Corner | Walk down against up (ps) | Loop, code 7 to 8 edge falling / rising (ps) | Bench (ps) | Falling thresholds against the bench (ps) | Overshoot error | Model with that shift |
|---|---|---|---|---|---|---|
| ss | −6.6 to −7.3 | −23.1 / −15.2 | −19.5 | −3.4 to −3.7 | 12.7 % | 0.7 % (−3.5 ps) |
| tt | −7.0 to −7.4 | −17.6 / −12.0 | −15.6 | −1.8 to −2.3 | 5.7 % | 0.6 % (−2 ps) |
| ff | −1.3 to −1.8 | −11.8 / −7.4 | −11.8 | −0.05 to +0.1 | 0.1 % | 0.1 % (no shift) |

The loop figures come from the loop bench's runs on the schematic (`signoff sim`, one corner at a time, commit 04c981e), the walks from the TDC bench's own deck run in both directions outside the bench. At ss the runs' mean undershot to 27.3 ps against the model's 23.8 ps, and the model with every threshold moved 3.5 ps earlier undershoots to 27.1 ps and settles 0.3 ns apart from the runs. So the shift of the falling thresholds accounts for the overshoot error that remains at ss and tt.

The bench's upward walk does not give the loop's rising thresholds either. It sits between the loop's two at ss and tt and on the falling one at ff, so a part of the difference lies between the TDC bench's deck and the settling deck, and not in the direction alone. That part was not traced.

We ruled out these other causes at ss:

- The start placement. The four runs started within 1.5 ps of 200 ps plus their offsets.
- The solver tolerances. With reltol 1e-4 and trtol 1 the runs' mean undershoot moved by 0.5 ps, and the edge between codes 7 and 8 showed the same hysteresis (−24.9 and −16.7 ps).
- The reference buffer delay. It only places the start, and the error is measured at the TDC's start node.
- The loads that the settling deck leaves off the TDC (the quadrature comparator on the start, the logic's input cells). With tight tolerances the TDC bench's thresholds move by 0.3 ps without them.

The mechanism inside the cell has not been traced. A sampler whose held decision loads its StrongARM core unevenly would behave this way, as the quadrature comparator's first latch did.

Not mended. The samplers can be made memoryless, or the TDC bench can walk both ways and the model's TDC can carry the two sets of thresholds. The hysteresis (4 to 8 ps in the loop, about 0.2 LSB) also widens the code-8 bin that the jitter estimate assumes.
