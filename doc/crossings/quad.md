# Quadrature bench at the crossings

The quad bench runs the DCO at 1.2 GHz (bias, DAC, ring, splitter), the skew adjuster, the divider, the output buffers into the clock-spine load of `benches/spine.spice`, and quad_det and strongarm on the output pins. The deck starts from its operating point with the ring, the splitter's coupled node and the divider preset, so no simulated time goes into start-up, and it finds its own DCO codes with short runs of the same deck.

## How the figures are taken

- Quadrature error is the spacing of the I and Q pulse centres at the pins (out_i, out_q at the spine's input, crossings at vdd/2) less a quarter of the local period. It is positive when Q lags.
- Duty cycle is the high time over the period at the same pins and threshold. `duty_pct` is the value of I or Q furthest from 50 %.
- The untrimmed error is taken at code 128, after 28 output periods, when the AC-coupled gates of the adjuster and the divider have settled from their idle bias. The error against code comes from the chain at 64, 128 and 192 and at every code near where the trim searches end. A code reached by a jump of more than 8 codes is held 12 periods longer before it is measured, because the adjuster spreads a change of its large bits over several nanoseconds.
- At the end of the run the code steps from 128 to 0, to 255 and back to 128, 12 output periods each. Every period of out_i and out_q from the first step to the end must be two input periods within a quarter of an output period, rising and falling edges must alternate, and neither pin may stop (`trim_ends_divide`, with the count of wrong periods beside it). The windows at 0 and 255 give the clock spacing at the divider inputs, which sets the adjuster's step and range.
- The detector and comparator run in a deck of their own, on replicas of the corner's own pins (each measured edge replayed through 50 ohm), with the quadrature error swept up and down through the threshold in each chop state. A first-order fit of x - xb gives the detector's gain, null and time constant, and the decisions give the threshold (mean of the two directions) and the comparator's hysteresis (half their difference).
- The two trim searches are then run as the logic's TRIM runs them (8 bits, 16 reference cycles a bit, the filter's residue from the previous trial, the hysteresis, the decision read as qdec XOR chop) on the chain's error-against-code curve. The mean of the two end codes, rounded half up, is applied. A search that ends at 0 or 255 sets `trim_fail`, and the code returns to 128 only when the two searches end at opposite ends. `trimmed_deg` is the error of the chain at the applied code, so the detector's residual is inside the figure, not added to it.
- The quad_det and strongarm instances come first in both decks, so a mismatch sample draws the same devices for them in both.

## Results

Each crossing was run once with `signoff sim benches/crossings.toml quad --corner NAME --samples 0 -j 1` on commit 9c708d8, on the schematic netlists with their wire estimates and the divider's extracted layout, the 8-bit skew adjuster and the single-ended output buffer.

| Crossing | Trimmed | Untrimmed | Codes (chop 0, 1, applied) | Duty I, Q | Divider duty I | Splitter | Step | Range | Divides through the end steps | Buffer rise, fall | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, R and C high | 0.567 deg | -2.58 deg | 127, 127, 127 | 48.36, 48.58 % | 50.25 % | 48.33 % | 0.642 ps | 79.4 ps | yes, 0 wrong periods | 363.7, 338.8 ps | 147 s |
| ff, 1.71 V, 105 C, R and C low | 0.053 deg | -0.87 deg | 120, 120, 120 | 50.87, 49.98 % | 55.32 % | 50.60 % | 0.570 ps | 72.6 ps | yes, 0 wrong periods | 310.6, 265.3 ps | 159 s |
| ss, 1.71 V, 105 C, R and C low | 0.018 deg | -1.28 deg | 112, 118, 115 | 49.79, 48.93 % | 53.54 % | 49.71 % | 0.612 ps | 76.3 ps | yes, 0 wrong periods | 384.5, 333.8 ps | 167 s |
| ff, 1.89 V, -40 C, R and C high | 0.126 deg | -2.69 deg | 111, 111, 111 | 50.42, 49.51 % | 52.67 % | 51.29 % | 0.489 ps | 62.3 ps | yes, 0 wrong periods | 246.0, 228.3 ps | 185 s |

What the crossings show against the rows:

- The error after trim meets 2 degrees, and 1 degree, at every crossing, and no search ends at an end of the range.
- The duty row's figure is 48.30 % at ss and -40 C and 48.90 % at ss with low passives, inside 48 to 52 % with little margin, because the single-ended buffer takes 2 to 4 % off the divider's own duty.
- The step is at most 0.642 ps and the range at least 62.3 ps at every crossing.
- The divider divides through the end steps at every crossing, also at ss and -40 C, where the 7-bit adjuster's divider stopped even at the neutral code.
- The buffer's rise and fall delays still differ by more than 15 ps at every crossing (24.8, 45.4, 50.7 and 17.7 ps in the order of the table). That belongs to the buffer.
