# Quadrature bench at the crossings

The quad bench runs the DCO at 1.2 GHz (bias, DAC, ring, splitter), the skew adjuster, the divider, the output buffers into the clock-spine load of `benches/spine.spice`, and quad_det and strongarm on the output pins. The deck starts from its operating point with the ring, the splitter's coupled node and the divider preset, so no simulated time goes into start-up, and it finds its own DCO codes with short runs of the same deck.

## How the figures are taken

- Quadrature error is the spacing of the I and Q pulse centres at the pins (out_i, out_q at the spine's input, crossings at vdd/2) less a quarter of the local period. It is positive when Q lags.
- Duty cycle is the high time over the period at the same pins and threshold. `duty_pct` is the value of I or Q furthest from 50 %.
- The untrimmed error is taken at code 64. The error against code comes from the chain at 32, 64 and 96 and at every code near where the trim searches end. The ends of the range (0 and 127) give only the clock spacing at the divider inputs, which sets the adjuster's step and range.
- The detector and comparator run in a deck of their own, on replicas of the corner's own pins (each measured edge replayed through 50 ohm), with the quadrature error swept up and down through the threshold in each chop state. A first-order fit of x - xb gives the detector's gain, null and time constant, and the decisions give the threshold (mean of the two directions) and the comparator's hysteresis (half their difference).
- The two trim searches are then run as the logic's TRIM runs them (7 bits, 16 reference cycles a bit, the filter's residue from the previous trial, the hysteresis, the decision read as qdec XOR chop, the mean of the two end codes rounded half up) on the chain's error-against-code curve. `trimmed_deg` is the error of the chain at the code they reach. The detector's residual is therefore inside the figure, not added to it.
- The quad_det and strongarm instances come first in both decks, so a mismatch sample draws the same devices for them in both.

## Results

Each crossing was run once with `signoff sim benches/crossings.toml quad --corner NAME --samples 0 -j 1`, on the schematic netlists with their wire estimates and the divider as it stands.

| Crossing | Trimmed | Untrimmed | Codes (chop 0, 1, applied) | Duty I, Q | Divider duty I | Splitter | Step | Range | Buffer rise, fall | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, R and C high | no value | no value | | | | | | | | 64 s |
| ff, 1.71 V, 105 C, R and C low | 0.002 deg | +2.61 deg | 83, 84, 84 | 51.94, 50.63 % | 53.47 % | 50.56 % | 1.204 ps | 75.9 ps | 259.9, 244.7 ps | 232 s |
| ss, 1.71 V, 105 C, R and C low | 0.077 deg | +2.38 deg | 75, 78, 77 | 52.05, 50.06 % | 55.15 % | 49.56 % | 1.599 ps | 95.6 ps | 347.5, 306.6 ps | 241 s |
| ff, 1.89 V, -40 C, R and C high | 0.358 deg | +4.62 deg | 82, 82, 82 | 52.01, 50.88 % | 53.16 % | 51.23 % | 0.935 ps | 59.3 ps | 208.4, 201.3 ps | 225 s |

At ss and -40 C the divider slipped one output edge at the neutral code (one period of 2329 ps among periods of 1660 ps), so the bench stopped there and gave no figure. That case stays open with the divider.

What the crossings show against the rows:

- The error after trim meets 2 degrees, and 1 degree, wherever the bench ran.
- The duty row's figure (the worst cycle of I and Q) is 52.06 % at ss with low passives and at ff with high passives, just over 52 %, and 51.96 % at ff, 1.71 V, 105 C. The divider's own duty is 53 to 55 % at these crossings, and the buffer takes 1 to 3 % of it off.
- The adjuster's step misses 1.2 ps at ss with low passives (1.599 ps) and at ff, 1.71 V, 105 C (1.204 ps), for the reason in the step-spread note. The range meets 55 ps everywhere.
- The buffer's rise and fall delays differ by up to 15.2 and 47.5 ps at the two hot crossings, over 15 ps, because of the divider's unequal edges (see the duty note).
- At ff, 1.71 V, 105 C and at ss with low passives the divider still divided at code 127; at the other crossings and at every corner it stopped there.

Nothing was mended at the crossings themselves. The misses follow from the divider's duty and edges and from the 7-bit adjuster, which the failure notes describe.
