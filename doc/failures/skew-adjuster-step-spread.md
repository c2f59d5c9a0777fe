# Skew adjuster step spreads more than 1.4 times over the corners

With well-behaved devices the adjuster's step at the divider clock inputs is 1.59 ps at ss and 0.94 ps at ff (unit length 0.27 um), a spread of 1.69. A 7-bit adjuster can only have a step of at most 1.2 ps at ss and a range of at least +-55 ps at ff if the spread is below 1.4, so one of the two limits has to give. The range was kept, which the trim needs at every corner, and the step misses its 1.2 ps at ss, tt and sf.

The spread comes from the ck and ckb drivers, which are strong at ff and weak at ss, while the MOS loads change far less. One version drew those drivers as two 2 um fingers and met both limits, with a spread of 1.27. That only worked because the kit models give the two-finger 4 um pMOS about 23 % less current at ff than the same device as one finger, so it was not kept.

The fix is the 8-bit adjuster that the architecture provides for this case: the same unit with a 128-unit bit added, code 128 as neutral, which doubles the range at the same step. It changes the trim port to t[7:0], so the control logic, the analog top and the DCO bench change with it, and it is not made yet.

The 8-bit adjuster is now built, with a longer unit, and its step is 0.49 to 0.64 ps with a range of at least 62 ps at the five corners (see the note on the skew adjuster range near 55 ps at ff).
