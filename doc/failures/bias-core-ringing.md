# VGS/R core ringing and a relaxing start-up

Without compensation the VGS/R loop (MN1 into b, MN2 as a follower into R1) crossed unity gain near 1 GHz against the pole of node a, and the first start-up runs showed the kick and the loop trading places in a relaxation oscillation that never settled. With 1 pF on b the loop still rang at about 50 MHz and the DCO's frequency with it, so settling at tt took twice as long as the exponential part alone.

A 3 pF MIM capacitor from b to vss makes b the dominant pole, and the approach to the final frequency is now a clean exponential at every corner. The kick was also changed from a source follower on b, which could not lift b above about 1.1 V and was slow at ss, to a pMOS driven through an inverter from the sense node, which is fully off (gate at vdd) once the core runs.
