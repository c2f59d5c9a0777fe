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

## Differential output buffer

outbuf now senses the crossing of each divider output with its complement. All four divider outputs drive the same input network (20 fF of MIM into an inverter self-biased through 130 kOhm), the I and IB chains (and Q and QB) are coupled by a pair of inverters after the second stage, and only I and Q have a spine driver. The complementary pre-drivers end in a dummy of the driver's gates. The figures below are from the schematic buffer with the extracted divider, the other blocks from their schematics.

`outbuf_delays` is now taken from the divider's differential crossing (i - ib or q - qb through zero, rising and falling) to the pin at vdd/2, worse chain. The quad bench prints the divider's duty at that crossing (`divider_differential_duty_i_pct`) beside its duty at each output's own mid-swing (`divider_duty_i_pct`). The buffer's power (`power_buf_mw`) is the current of its own supply, which feeds only outbuf, over the first window at code 64 (600 MHz, both spine loads, quad_det on the pins, fbtap into a kit inverter).

### Corners and duty crossings

The CI corners were run with `signoff sim signoff/thiquad.toml quad --corner NAME --samples 0 -j 1` at commit ee89922. The duty crossings were run once, outside CI, with `signoff sim benches/crossings.toml quad --corner NAME --samples 0 -j 1` on the same circuit and benches, with the corners of commit d132a93 (tt process at the supply and temperature ends). sf and fs give the same figures in both configurations.

| Corner | Duty I, Q | Divider duty I at its crossing, at mid-swing | Rise, fall I | Rise, fall Q | `outbuf_delays` | Buffer power | CPU |
|---|---|---|---|---|---|---|---|
| tt | 50.02, 49.87 % | 50.06, 53.51 % | 294.1, 293.5 ps | 299.4, 297.8 ps | 1.57 ps | 6.35 mW | 85 s |
| ss (1.71 V, 105 C, R and C high) | 50.07, 49.83 % | 50.08, 53.61 % | 380.5, 380.3 ps | 391.6, 389.5 ps | 2.12 ps | 5.75 mW | 102 s |
| ff (1.89 V, -40 C, R and C low) | 49.93, 49.80 % | 50.05, 52.96 % | 232.5, 230.4 ps | 233.1, 229.8 ps | 3.26 ps | 7.00 mW | 108 s |
| sf | 49.71, 49.58 % | 50.07, 54.71 % | 306.0, 300.1 ps | 308.7, 302.0 ps | 6.75 ps | 6.36 mW | 93 s |
| fs | 50.24, 50.08 % | 50.06, 52.91 % | 288.7, 291.7 ps | 296.7, 298.4 ps | 2.98 ps | 6.38 mW | 132 s |
| tt, 1.71 V | 49.88, 49.72 % | 50.07, 53.60 % | 319.5, 316.5 ps | 326.4, 322.1 ps | 4.27 ps | 5.69 mW | 118 s |
| tt, 1.89 V | 50.13, 49.98 % | 50.06, 53.60 % | 273.5, 274.8 ps | 277.8, 277.9 ps | 1.27 ps | 7.05 mW | 113 s |
| tt, -40 C | 49.72, 49.63 % | 50.07, 54.08 % | 289.6, 283.8 ps | 295.0, 289.1 ps | 5.88 ps | 6.28 mW | 117 s |
| tt, 105 C | 50.29, 50.12 % | 50.07, 53.19 % | 300.3, 304.0 ps | 305.0, 307.7 ps | 3.78 ps | 6.50 mW | 120 s |

The duty column is the mean over the window. The `duty` row takes the worst cycle, which is within 0.02 % of the worse mean at every corner (49.56 % at sf). CPU is the bench's own `cpu_s`.

### Mismatch

`signoff sim signoff/thiquad.toml quad --corner tt --samples 10 -j 2` at commit ee89922 gave `duty_mismatch` 49.72 to 50.37 % over the ten samples, `outbuf_delays` 1.94 to 6.27 ps, the divider's differential duty 49.94 to 50.12 % and the buffer power 6.35 to 6.36 mW. The samples took 91 to 221 CPU-seconds each, and the whole run 1414 CPU-seconds (753 s on two cores).

### Divider bench with the new load

`signoff sim signoff/thiquad.toml divider --corner NAME --samples 0 -j 1` at commit ee89922 meets every divider row at the five corners:

| Corner | Lowest locked input | Highest locked input | Symmetric start | Free-running edges | Full-swing clocks | CPU |
|---|---|---|---|---|---|---|
| tt | 0.275 GHz | 2.0875 GHz | divides | 0 | divides | 122 s |
| ss | 0.2125 GHz | 1.6375 GHz | divides | 0 | divides | 124 s |
| ff | 0.375 GHz | 2.7875 GHz | divides | 0 | divides | 142 s |
| sf | 0.2875 GHz | 2.1125 GHz | divides | 0 | divides | 135 s |
| fs | 0.25 GHz | 2.0625 GHz | divides | 0 | divides | 143 s |

The buffer's four equal input loads cost the divider some of its upper range: the highest locked input at ss is 1.6375 GHz, 9 % above the 1.5 GHz limit, where the CI run of commit 8259fad had 1.9 GHz with the single-ended buffer. The divider bench was not run at the crossings with this buffer.

What the runs show:

- The pins follow the divider's differential crossing, whose duty is 49.95 to 50.08 % everywhere, while the divider's own outputs are high for 51.6 to 54.7 % at mid-swing.
- The rise and fall delays differ by at most 6.75 ps (sf), against 15 ps. The spread over the corners comes mostly from the driver into the spine, whose rise delay less its fall delay follows the n/p ratio of the corner.
- The buffer with both spine loads takes 6.35 mW at tt, against the 7.0 mW budget of the output buffers and spine.
