# Frequency acquisition overshooting on the relay detector

The first FREQ design was a PI filter with large gains on the unwrapped detector, whose saturated samples act as a relay. A sampled prototype of the loop (a scratch script, not kept in the project) started from ±1 to ±6 % at K = 0.10 to 0.70. The integrator kept slewing at a fixed rate after the frequency error had crossed zero, until the phase came back a whole cycle. FREQ then ended on its 64 cycles without a slip with up to about 1 % left, and TRACK at the preset gains did not lock within 600 cycles in many starts at K of 0.33 and below.

Two causes were found. A relay integrator has no frequency damping, and 64 cycles without a slip only bound the error to 1.6 %.

FREQ now moves the integrator by a kick against each slip, 64 fine codes at first and halved whenever the slips change direction, which brings the frequency close enough for the steering to capture the phase, with no accumulated phase to unwind. A saturated sample steers the phase towards the nearest reference edge with a fixed 20-code offset, and inside the TDC window the gear's PI gains hold it. FREQ ends only after 64 cycles without a slip and 16 unsaturated samples in a row. In the logic bench every start from ±6 % at 16 phases locks within 40 µs at all five plants.
