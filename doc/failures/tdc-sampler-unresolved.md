# TSPC samplers left a bit between the rails at the read

With the TSPC samplers, the sampler at the edge of the code often still sat between 0.2 and 0.8 V at the logic's read, 10 ns after the stop edge. Of 84 walk cycles at tt, 44 had such a bit.

A TSPC first stage frozen halfway leaves the second stage discharging through a partly open nMOS. Nothing regenerates that level, and the long-channel keeper on the output is too weak to settle it within a reference cycle. The logic would then sample an undefined level, which is a metastability hazard in its input flops.

The samplers are now StrongARM comparators followed by an SR latch. The comparator regenerates within tens of picoseconds even for a small input, and the latch holds the decision while the comparator resets on the falling stop edge. The TDC bench checks every bit over a 1 ns window around the logic clock edge and counts any bit more than 10 % of vdd from a rail, or any bit that moves, as a read fault.
