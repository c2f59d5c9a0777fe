# Quadrature bench at the crossings

The quad bench runs the DCO at 1.2 GHz (bias, DAC, ring, splitter), the skew adjuster, the divider, the output buffers into the clock-spine load of `benches/spine.spice`, and quad_det and strongarm on the output pins. The deck starts from its operating point with the ring, the splitter's coupled node and the divider preset, so no simulated time goes into start-up, and it finds its own DCO codes with short runs of the same deck.

## How the figures are taken

- Quadrature error is the spacing of the I and Q pulse centres at the pins (out_i, out_q at the spine's input, crossings at vdd/2) less a quarter of the local period. It is positive when Q lags.
- Duty cycle is the high time over the period at the same pins and threshold. `duty_pct` is the value of I or Q furthest from 50 %.
- The untrimmed error is taken at code 128, after 28 output periods, when the AC-coupled gates of the adjuster and the divider have settled from their idle bias. The error against code comes from the chain at 64, 128 and 192 and at every code near where the trim searches end. A code reached by a jump of more than 8 codes is held 12 periods longer before it is measured, because the adjuster spreads a change of its large bits over several nanoseconds.
- At the end of the run the code steps from 128 to 0, to 255 and back to 128, 12 output periods each. Every period of out_i and out_q from the first step to the end must be two input periods within a quarter of an output period, rising and falling edges must alternate, and neither pin may stop (`trim_ends_divide`, with the count of wrong periods beside it). The windows at 0 and 255 give the clock spacing at the divider inputs, which sets the adjuster's step and range.
- The detector and comparator run in a deck of their own, on replicas of the corner's own pins (each measured edge replayed through 50 ohm), with the quadrature error swept up and down through the threshold in each chop state. A first-order fit of x - xb gives the detector's gain, null and time constant, and the decisions give the threshold (mean of the two directions) and the comparator's hysteresis (half their difference). The fine sweep (±1.5°) runs around zero first. When its decisions never change, a wide sweep (±10°) places the threshold, and the fine sweep runs again around it with the filter started at the level that the wide sweep's fit gives, and at ±3° if it still sees no change. A run whose x or xb leaves the supplies by more than 0.2 V started from a false operating point and is repeated from three quarters of the initial level.
- The two trim searches are then run as the logic's TRIM runs them (8 bits, 16 reference cycles a bit, the filter's residue from the previous trial, the hysteresis, the decision read as qdec XOR chop) on the chain's error-against-code curve. The mean of the two end codes, rounded half up, is applied. A search that ends at 0 or 255 sets `trim_fail`, and the code returns to 128 only when the two searches end at opposite ends. `trimmed_deg` is the error of the chain at the applied code, so the detector's residual is inside the figure, not added to it.
- The quad_det and strongarm instances come first in both decks, so a mismatch sample draws the same devices for them in both.

## Results

The circuit is the 8-bit skew adjuster with its slow divider clock edges, the extracted divider and the differential output buffer; the other blocks are schematics with their wire estimates. Each crossing was run once with `signoff sim benches/crossings.toml quad --samples 0 -j 4` at commit c191d2a, the first six duty crossings among them (sf, fs, tt at 1.71 and 1.89 V, tt at -40 and 105 C), outside CI. The duty column gives the row's figure (the cycle furthest from 50 %) and the mean of I and Q over the window; the divider's duty is at the crossing of i with ib and at i's own mid-swing. CPU is the bench's own `cpu_s`.

| Crossing | Trimmed | Untrimmed | Codes (chop 0, 1, applied) | Duty (worst cycle); I, Q mean | Divider duty I at its crossing, at mid-swing | Step | Range | Divides through the end steps | Rise, fall I | Rise, fall Q | `outbuf_delays` | Buffer power | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, R and C high | 0.146 deg | +0.86 deg | 131, 136, 134 | 48.78 %; 48.89, 48.86 % | 50.15, 48.06 % | 0.681 ps | 77.2 ps | yes, 0 wrong periods | 403.0, 381.8 ps | 410.2, 395.3 ps | 21.10 ps | 5.53 mW | 234 s |
| ff, 1.71 V, 105 C, R and C low | 0.055 deg | -0.98 deg | 112, 120, 116 | 50.18 %; 50.16, 49.95 % | 50.17, 53.01 % | 0.570 ps | 72.3 ps | yes, 0 wrong periods | 286.5, 286.4 ps | 287.0, 287.7 ps | 0.64 ps | 5.95 mW | 221 s |
| ss, 1.71 V, 105 C, R and C low | 0.154 deg | -1.36 deg | 110, 119, 115 | 49.67 %; 49.90, 49.68 % | 50.21, 50.35 % | 0.613 ps | 76.3 ps | yes, 0 wrong periods | 374.4, 369.3 ps | 377.2, 375.7 ps | 5.08 ps | 5.75 mW | 216 s |
| ff, 1.89 V, -40 C, R and C high | 0.122 deg | -2.11 deg | 105, 108, 107 | 49.54 %; 49.80, 49.57 % | 50.15, 51.36 % | 0.488 ps | 61.9 ps | yes, 0 wrong periods | 257.0, 251.1 ps | 255.6, 249.7 ps | 5.90 ps | 6.95 mW | 210 s |
| sf | 0.103 deg | -1.44 deg | 112, 112, 112 | 49.31 %; 49.52, 49.33 % | 50.17, 50.57 % | 0.501 ps | 62.6 ps | yes, 0 wrong periods | 315.3, 304.6 ps | 314.8, 305.6 ps | 10.75 ps | 6.29 mW | 186 s |
| fs | 0.070 deg | -1.33 deg | 112, 120, 116 | 49.76 %; 50.03, 49.80 % | 50.20, 51.12 % | 0.635 ps | 80.5 ps | yes, 0 wrong periods | 302.2, 299.3 ps | 302.9, 301.8 ps | 2.85 ps | 6.37 mW | 239 s |
| tt, 1.71 V | 0.156 deg | -1.15 deg | 112, 118, 115 | 49.42 %; 49.66, 49.46 % | 50.18, 50.08 % | 0.578 ps | 72.7 ps | yes, 0 wrong periods | 335.1, 326.5 ps | 336.3, 330.1 ps | 8.65 ps | 5.67 mW | 218 s |
| tt, 1.89 V | 0.093 deg | -1.24 deg | 112, 113, 113 | 49.71 %; 49.96, 49.73 % | 50.18, 51.52 % | 0.568 ps | 72.1 ps | yes, 0 wrong periods | 282.0, 278.4 ps | 282.0, 279.2 ps | 3.62 ps | 7.02 mW | 221 s |
| tt, -40 C | 0.244 deg | -1.60 deg | 112, 113, 113 | 49.35 %; 49.55, 49.39 % | 50.15, 50.34 % | 0.554 ps | 68.8 ps | yes, 0 wrong periods | 301.6, 291.7 ps | 300.8, 291.9 ps | 9.86 ps | 6.20 mW | 206 s |
| tt, 105 C | 0.050 deg | -1.26 deg | 112, 120, 116 | 49.82 %; 50.05, 49.84 % | 50.21, 51.28 % | 0.602 ps | 76.5 ps | yes, 0 wrong periods | 313.2, 310.4 ps | 313.9, 313.9 ps | 2.74 ps | 6.50 mW | 246 s |

What the crossings show against the rows:

- The error after trim is at most 0.244 deg (tt, -40 C), inside 1 degree everywhere, and no search ends at an end of the range.
- Every code divides: at each crossing the code steps from 128 to 0, to 255 and back, and no output period is wrong. At ss, 1.71 V, -40 C with high passives, where the 7-bit adjuster's divider slipped an edge at the neutral code, the crossing now gives its figures.
- The duty row's figure is 48.78 % at ss and -40 C and 49.31 to 50.18 % elsewhere. The pins follow the divider's differential crossing, whose duty is 50.15 to 50.21 %, while the divider's own outputs run at 48.06 to 53.01 % at mid-swing.
- The step is at most 0.681 ps and the range at least 61.9 ps.
- The buffer's rise and fall delays differ by at most 10.75 ps (sf) at nine crossings, but by 21.10 ps at ss and -40 C, over the 15 ps of `outbuf_delays`, which is judged at the five corners and not at the crossings. In the I chain there the rise takes 403.0 ps and the fall 381.8 ps; the Q chain differs by 14.9 ps. The difference grows with cold and with slow nMOS (tt, -40 C 9.86 ps; sf 10.75 ps), as the driver's rise delay less its fall delay follows the corner's n/p ratio (outbuf delay spread note). It stands on the pending list.
- The buffer takes 5.53 to 7.02 mW, against the plan's 7.0 mW for the buffers and the spine; 7.02 mW is at 1.89 V.

An earlier run of the same crossings (commit 9c708d8, the single-ended buffer) read the neutral code before the divider's coupled gates had settled and showed a false carry step at ss and -40 C (design failure notes); its table is superseded by the one above.

### Mismatch

`signoff sim signoff/thiquad.toml quad --corner tt` (the nominal run and ten samples) at commit c191d2a gave:

| Run | Trimmed | Untrimmed | Applied code | Duty | `outbuf_delays` | Buffer power | CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.072 deg | 1.37 deg | 114 | 49.61 % | 5.91 ps | 6.32 mW | 172 s |
| samples 1 to 10 | 0.079 to 0.505 deg (sample 9) | 0.13 to 3.25 deg | 92 to 126 | 49.39 (sample 2) to 49.83 % | 5.04 to 13.65 ps (sample 5) | 6.32 mW | 168 to 343 s |

The ten samples took 2449 CPU-seconds in all. The same command at ss, run once at the same commit, gave duty 48.86 to 49.70 % and `outbuf_delays` 5.9 to 18.1 ps over its ten samples, two of them above 15 ps (17.1 ps in sample 5, 18.1 ps in sample 7); the row is judged without mismatch, and the mismatch rows are judged at tt, but the figure is on the pending list beside the cold crossing.

## Differential output buffer

outbuf senses the crossing of each divider output with its complement. All four divider outputs drive the same input network (20 fF of MIM into an inverter self-biased through 130 kOhm), the I and IB chains (and Q and QB) are coupled by a pair of inverters after the second stage, and only I and Q have a spine driver. The complementary pre-drivers end in a dummy of the driver's gates. The buffer's circuit is that of commit ee89922.

`outbuf_delays` is taken from the divider's differential crossing (i - ib or q - qb through zero, rising and falling) to the pin at vdd/2, worse chain. The quad bench prints the divider's duty at that crossing (`divider_differential_duty_i_pct`) beside its duty at each output's own mid-swing (`divider_duty_i_pct`). The buffer's power (`power_buf_mw`) is the current of its own supply, which feeds only outbuf, over the first window at code 128 (600 MHz, both spine loads, quad_det on the pins, fbtap into a kit inverter).

### Divider bench with the new load

`signoff sim signoff/thiquad.toml divider --corner NAME --samples 0 -j 1` at commit ee89922 (the buffer as above, the 7-bit adjuster, which the divider bench does not include) meets every divider row at the five corners:

| Corner | Lowest locked input | Highest locked input | Symmetric start | Free-running edges | Full-swing clocks | CPU |
|---|---|---|---|---|---|---|
| tt | 0.275 GHz | 2.0875 GHz | divides | 0 | divides | 122 s |
| ss | 0.2125 GHz | 1.6375 GHz | divides | 0 | divides | 124 s |
| ff | 0.375 GHz | 2.7875 GHz | divides | 0 | divides | 142 s |
| sf | 0.2875 GHz | 2.1125 GHz | divides | 0 | divides | 135 s |
| fs | 0.25 GHz | 2.0625 GHz | divides | 0 | divides | 143 s |

The buffer's four equal input loads cost the divider some of its upper range: the highest locked input at ss is 1.6375 GHz, 9 % above the 1.5 GHz limit, where the CI run of commit 8259fad had 1.9 GHz with the single-ended buffer. The divider bench was not run at the crossings with this buffer.
