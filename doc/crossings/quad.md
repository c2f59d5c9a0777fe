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

The circuit is the 8-bit skew adjuster with its slow divider clock edges, the extracted divider and the differential output buffer with the 2.5 µm second-stage nMOS of commit 3c901bd; the other blocks are schematics with their wire estimates. Each crossing was run once with `signoff sim benches/crossings.toml quad --samples 0 -j 2` on that circuit, outside CI, before the detector sweep's repair of commit 5c4661c, which changes nothing where the first fine sweep finds the threshold, as it did at every crossing. The duty column gives the row's figure (the cycle furthest from 50 %) and the mean of I and Q over the window; the divider's duty is at the crossing of i with ib and at i's own mid-swing. CPU is the bench's own `cpu_s`.

| Crossing | Trimmed | Untrimmed | Codes (chop 0, 1, applied) | Duty (worst cycle); I, Q mean | Divider duty I at its crossing, at mid-swing | Step | Range | Divides through the end steps | Rise, fall I | Rise, fall Q | `outbuf_delays` | Buffer power | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, R and C high | 0.086 deg | +0.62 deg | 131, 136, 134 | 49.36 %; 49.47, 49.41 % | 50.18, 48.06 % | 0.679 ps | 77.2 ps | yes, 0 wrong periods | 404.5, 392.7 ps | 411.2, 405.6 ps | 11.79 ps | 5.52 mW | 206 s |
| ff, 1.71 V, 105 C, R and C low | 0.123 deg | -0.80 deg | 120, 120, 120 | 50.70 %; 50.69, 50.50 % | 50.17, 53.00 % | 0.570 ps | 72.5 ps | yes, 0 wrong periods | 289.2, 297.8 ps | 290.2, 299.9 ps | 9.76 ps | 5.95 mW | 161 s |
| ss, 1.71 V, 105 C, R and C low | 0.021 deg | -1.26 deg | 108, 119, 114 | 50.66 %; 50.65, 50.43 % | 50.21, 50.34 % | 0.612 ps | 76.3 ps | yes, 0 wrong periods | 376.4, 383.7 ps | 379.6, 390.6 ps | 11.07 ps | 5.75 mW | 219 s |
| ff, 1.89 V, -40 C, R and C high | 0.012 deg | -1.80 deg | 111, 111, 111 | 50.18 %; 50.13, 49.94 % | 50.15, 51.36 % | 0.489 ps | 62.3 ps | yes, 0 wrong periods | 259.6, 259.4 ps | 258.4, 258.6 ps | 0.29 ps | 6.97 mW | 184 s |
| sf | 0.060 deg | -1.34 deg | 112, 113, 113 | 49.76 %; 49.94, 49.77 % | 50.17, 50.55 % | 0.501 ps | 62.7 ps | yes, 0 wrong periods | 317.6, 313.9 ps | 317.5, 315.6 ps | 3.72 ps | 6.30 mW | 161 s |
| fs | 0.094 deg | -1.12 deg | 112, 120, 116 | 50.61 %; 50.59, 50.39 % | 50.20, 51.11 % | 0.634 ps | 80.5 ps | yes, 0 wrong periods | 303.4, 309.9 ps | 304.6, 313.3 ps | 8.70 ps | 6.36 mW | 198 s |
| tt, 1.71 V | 0.167 deg | -1.08 deg | 112, 118, 115 | 50.22 %; 50.20, 50.03 % | 50.18, 50.06 % | 0.578 ps | 72.7 ps | yes, 0 wrong periods | 337.1, 337.5 ps | 338.4, 341.7 ps | 3.31 ps | 5.67 mW | 189 s |
| tt, 1.89 V | 0.057 deg | -1.07 deg | 112, 113, 113 | 50.39 %; 50.38, 50.21 % | 50.18, 51.51 % | 0.569 ps | 72.3 ps | yes, 0 wrong periods | 283.5, 287.0 ps | 283.6, 288.8 ps | 5.22 ps | 7.03 mW | 195 s |
| tt, -40 C | 0.221 deg | -1.49 deg | 113, 113, 113 | 49.78 %; 49.97, 49.81 % | 50.14, 50.36 % | 0.553 ps | 69.2 ps | yes, 0 wrong periods | 303.4, 300.6 ps | 302.7, 301.1 ps | 2.78 ps | 6.21 mW | 186 s |
| tt, 105 C | 0.027 deg | -1.13 deg | 112, 118, 115 | 50.67 %; 50.65, 50.45 % | 50.21, 51.27 % | 0.601 ps | 76.2 ps | yes, 0 wrong periods | 314.9, 322.1 ps | 316.2, 326.4 ps | 10.22 ps | 6.50 mW | 182 s |

What the crossings show against the rows:

- The error after trim is at most 0.221 deg (tt, -40 C), inside 1 degree everywhere, and no search ends at an end of the range.
- Every code divides: at each crossing the code steps from 128 to 0, to 255 and back, and no output period is wrong.
- The duty row's figure is 49.36 % at ss and -40 C and 49.76 to 50.70 % elsewhere. The pins follow the divider's differential crossing, whose duty is 50.14 to 50.21 %, while the divider's own outputs run at 48.06 to 53.00 % at mid-swing.
- The step is at most 0.679 ps and the range at least 62.3 ps.
- The buffer's rise and fall delays differ by at most 11.79 ps, at ss, 1.71 V, -40 C with high passives, within the 15 ps of `outbuf_delays`, which is judged at the five corners. With the second-stage nMOS of commit ee89922 that crossing read 21.10 ps; the narrower nMOS delays the pin's fall, which moves the difference by about -9 ps at every crossing and centres the spread on zero (buffer failure note at ss and -40 C).
- The buffer takes 5.52 to 7.03 mW, against the plan's 7.0 mW for the buffers and the spine; 7.03 mW is at 1.89 V (7.02 mW with the earlier buffer).

The same crossings with the second-stage nMOS of commit ee89922 (commit c191d2a) gave trimmed errors of at most 0.244 deg, duty 48.78 to 50.18 % and `outbuf_delays` 21.10 ps at ss and -40 C with high passives, 10.75 ps or less elsewhere.

An earlier run of the same crossings (commit 9c708d8, the single-ended buffer) read the neutral code before the divider's coupled gates had settled and showed a false carry step at ss and -40 C (design failure notes); its table is superseded by the one above.

### Mismatch

`signoff sim signoff/thiquad.toml quad --corner tt` (the nominal run and ten samples) at commit c191d2a gave:

| Run | Trimmed | Untrimmed | Applied code | Duty | `outbuf_delays` | Buffer power | CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.072 deg | 1.37 deg | 114 | 49.61 % | 5.91 ps | 6.32 mW | 172 s |
| samples 1 to 10 | 0.079 to 0.505 deg (sample 9) | 0.13 to 3.25 deg | 92 to 126 | 49.39 (sample 2) to 49.83 % | 5.04 to 13.65 ps (sample 5) | 6.32 mW | 168 to 343 s |

The ten samples took 2449 CPU-seconds in all. The same command at ss, run once at the same commit, gave duty 48.86 to 49.70 % and `outbuf_delays` 5.9 to 18.1 ps over its ten samples, two of them above 15 ps (17.1 ps in sample 5, 18.1 ps in sample 7); the row is judged without mismatch, and the mismatch rows are judged at tt. Those samples had the buffer of commit ee89922; the narrower second-stage nMOS moves the difference by about -9 ps, and the ten samples at ss were not run again with it.

## Differential output buffer

outbuf senses the crossing of each divider output with its complement. All four divider outputs drive the same input network (20 fF of MIM into an inverter self-biased through 130 kOhm), the I and IB chains (and Q and QB) are coupled by a pair of inverters after the second stage, and only I and Q have a spine driver. The complementary pre-drivers end in a dummy of the driver's gates. The buffer's circuit is that of commit ee89922 with the second-stage nMOS narrowed from 3.5 to 2.5 µm (commit 3c901bd).

`outbuf_delays` is taken from the divider's differential crossing (i - ib or q - qb through zero, rising and falling) to the pin at vdd/2, worse chain. The quad bench prints the divider's duty at that crossing (`divider_differential_duty_i_pct`) beside its duty at each output's own mid-swing (`divider_duty_i_pct`). The buffer's power (`power_buf_mw`) is the current of its own supply, which feeds only outbuf, over the first window at code 128 (600 MHz, both spine loads, quad_det on the pins, fbtap into a kit inverter).

### Divider bench with the buffer as its load

`signoff sim signoff/thiquad.toml divider --corner tt,ss,ff,sf,fs -j 2` with the buffer of commit 3c901bd (run on that circuit before it was committed; the divider bench does not include the adjuster) meets every divider row at the five corners:

| Corner | Lowest locked input | Highest locked input | Symmetric start | Free-running edges | Full-swing clocks | CPU |
|---|---|---|---|---|---|---|
| tt | 0.275 GHz | 2.0 GHz | divides | 0 | divides | 124 s |
| ss | 0.2125 GHz | 1.5875 GHz | divides | 0 | divides | 108 s |
| ff | 0.3875 GHz | 2.6 GHz | divides | 0 | divides | 144 s |
| sf | 0.3 GHz | 2.0125 GHz | divides | 0 | divides | 129 s |
| fs | 0.25 GHz | 1.975 GHz | divides | 0 | divides | 125 s |

With the buffer of commit ee89922 the highest locked inputs were 0.05 to 0.19 GHz higher (1.6375 GHz at ss, 9 % above the 1.5 GHz limit, now 6 %). Above about 1.6 GHz at ss the divider still divides with 0.36 V of differential swing, but the weaker second-stage pull-down loses to the coupler at that swing and both pins stay at a rail, so the buffer now sets the bench's upper limit. The divider bench was not run at the crossings with this buffer.
