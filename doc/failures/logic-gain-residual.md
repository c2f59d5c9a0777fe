# Gain ramps running the wrong way at K = 0.10

At K = 0.10, 7 of the 32 cold starts from ±6 % kept the preset K instead of a measured one. The first ramp of GAIN, with the fine code one code below the frozen integrator, moved the phase the wrong way until its time-out.

TRACK hands over after 16 good samples. At the preset K of 0.33 the loop is about three times too slow at K = 0.10, so the integrator was still more than one code from the locked code, and a ramp of ±1 code around it did not change direction.

GAIN now starts with at least 64 cycles on the acquisition gains, which settle the integrator within a fraction of a code at every K from 0.10 to 0.70, and a ramp that times out sends GAIN back to settle once more before it gives up. All 32 starts at K = 0.10 now measure K within 7 %.
