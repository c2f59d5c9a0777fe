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
