# Quad bench read the neutral code before the divider had settled

At ss, 1.71 V, −40 °C with high passives, the quad bench's trim curve showed a step of about 3.5° between codes 127 and 128, the adjuster's largest carry, seven times the step of any other code (quad bench on the 8-bit adjuster, extracted divider, commit b7da951). The adjuster's own delays, probed at its outputs in the same run, stepped evenly there.

Cause: the bench measured the neutral code in the first eight output periods after the 28 start-up periods. The divider's clock inputs are AC-coupled and self-biased, and at ss and −40 °C their bias settles with a time constant of about 15 ns, so the error still moved while the neutral code was read; code 127, read later, had settled. The step was the bench's, not the adjuster's, and the untrimmed error and the buffer delays read at the neutral code carried the same offset.

Fix (commit c191d2a): the bench holds the neutral code eight periods at a time until two windows in a row differ by less than 0.1°, at most eight windows, and fails if it never settles. It prints how many windows it took (`neutral_windows`) and the drift it saw (`neutral_drift_deg`). At ss it took 6 windows. At the same crossing the curve's step is now even and the crossing gives its figures (quad crossings note). `tests/test_quad.py` checks the window choice on a settling series, one that never settles and a garbled input. The quad bench costs about 290 CPU-seconds at ss, against 150 to 220 before.
