# Phase-step figures that move with the preset's frequency error

At tt the model's phase-step settling time moved by up to 258 % and its overshoot by up to 31 % when the fit was moved within its stated uncertainty (a tenth of a fine step on the DCO at the preset code, 4 ps on a TDC threshold). The check allows 20 %, so at tt the agreement rows would measure the fit rather than the loop. At ss and ff the same check gave at most 13 %.

The preset fine code is an integer, and at tt it leaves the DCO 0.11 fine steps fast. A fast start adds to the undershoot of the 200 ps step, which reached 47.6 ps against the ±50 ps settling band. A little more and the last entry into the band moves from the fast fall (about 190 ns) to the slow tail (about 620 ns). A DCO that starts slow by 0.25 to 0.5 steps keeps the undershoot near 20 ps at every corner, and one slow by a whole step leaves almost no overshoot to compare (0.7 ps at ff).

The loop bench's comparison was mended first, by running the model from the settling runs' own presets, which carry a fraction. The model bench's own step and the fit's sensitivity still started from a whole code, and with the pipelined logic's gains that start became a failure: from the nominal test fit, half a code fast, the step undershot to -80 ps and settled after about 1.1 us (the same fit preset an eighth of a code slow undershoots to -32 ps and settles in 265 ns). Once the comparison window ended at the model's undershoot plus 20 cycles, such a run never settled inside it, and the sensitivity raised an error that would have stopped the model bench.

Fix: `timedomain.step_point` presets the step as the loop bench does, the fine code in eighths an eighth of a code below the target on the band's line, and the model bench's step table and the fit's sensitivity use it. On the five model fits of the CI run of commit ba2937a the sensitivity then runs at every corner, with nominal settling of 282 to 354 ns.
