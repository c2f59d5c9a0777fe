# Skew adjuster range near 55 ps at ff with self-biased stages

With the 7-bit version's total load (unit 0.42/0.27, half unit for the 8-bit LSB) and self-biased first stages of 2/1 um, the range from code 128 was 47 to 49 ps at ff, under its 55 ps. Longer units (0.42/0.36) gave 57 ps, and longer still (0.42/0.40) with an extra fixed load gave less, 47.5 ps (design decks in build/, ff).

The loaded clock node does not settle within half a period once the load is large. The delay of its mean crossing then grows more and more slowly with load, and for a linear RC node at 1.2 GHz it stops near 50 ps from code 128 to an end. The fixed-threshold stage of the 7-bit adjuster had more range because a shrinking swing moves a fixed crossing further, which is the same effect that distorted the duty at ss and -40 C.

The fix kept adds range through the first stage instead of the load: a lighter first stage (1.4/0.7 um) has a delay that follows the slope of its input, which the loads also change. With units of 0.42/0.36 the quad bench gives a range of 62 to 81 ps at the five corners and a step of 0.49 to 0.64 ps. The unit is longer than the 7-bit version's, so the total load carries about 40 % more charge. The half unit for the LSB is 0.42/0.22, whose charge below and above mid-swing is 0.50 and 0.57 of a 0.42/0.36 unit at tt.
