# Phase-step figures that move with the preset's frequency error

At tt the model's phase-step settling time moved by up to 258 % and its overshoot by up to 31 % when the fit was moved within its stated uncertainty (a tenth of a fine step on the DCO at the preset code, 4 ps on a TDC threshold). The check allows 20 %, so at tt the agreement rows would measure the fit rather than the loop. At ss and ff the same check gave at most 13 %.

The preset fine code is an integer, and at tt it leaves the DCO 0.11 fine steps fast. A fast start adds to the undershoot of the 200 ps step, which reached 47.6 ps against the ±50 ps settling band. A little more and the last entry into the band moves from the fast fall (about 190 ns) to the slow tail (about 620 ns). A DCO that starts slow by 0.25 to 0.5 steps keeps the undershoot near 20 ps at every corner, and one slow by a whole step leaves almost no overshoot to compare (0.7 ps at ff).

The fix is not made. It needs either a preset with a fraction (the integrator loaded below the fine code), a step applied to a loop that has already settled its frequency, or presets placed so that the settling run and the model share the same start, which is what the loop bench's comparison does now.
