# Coarse step probe failing far from the preset

GAIN measures the coarse step in fine codes by moving the coarse code by one, jumping the integrator by the preset step (128), and reading where the loop settles. Two failures were seen in the logic bench.

In the drift case the plant's step was 178 codes. The first probe ran the acquisition gains for a fixed 48 cycles without kicks, could not absorb 50 codes, slipped, and kept the preset, so the hand-over in LOCK jumped 50 codes short. The probe now runs the whole acquisition loop, kicks included, until it has settled or 400 cycles have passed, and measured 178 codes.

With the nominal plant locked at fine code 127, the probe jumped the integrator to 255 in the band below, where the target could not be reached, and spent its whole 400 cycles there. The probe now moves only to a neighbouring band that reaches the locked frequency with 16 codes of room, and keeps the preset when neither does.
