# The model's own phase step from whole-code presets

The model bench's phase step and the fit's sensitivity figures started from the whole fine code
nearest N x 50 MHz, with no eighths in the integrator. A whole code can leave the preset up to half a
code fast or slow, and with the pipelined logic's gains that frequency error adds a slow tail to the
step: from the nominal test fit, half a code fast, the step undershot to -80 ps and settled after
about 1.1 us, where the same fit preset an eighth of a code slow undershoots to -32 ps and settles in
265 ns. Once the comparison window ended at the model's undershoot plus 20 cycles, such a run never
settled inside it, and the fit's sensitivity raised an error, which would have stopped the model bench.

Fix: `timedomain.step_point` presets the step as the loop bench does (the fine code in eighths, an
eighth of a code below the target on the band's line), and the model bench's step table and the fit's
sensitivity use it. On the five model fits of the CI run of commit ba2937a the sensitivity now runs at
every corner (nominal settling 282 to 354 ns).
