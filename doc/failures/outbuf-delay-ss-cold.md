# Buffer rise and fall delays at ss and −40 °C

At ss, 1.71 V, −40 °C with high passives the output buffer's rise delay exceeded its fall delay by 21.10 ps in the I chain (403.0 against 381.8 ps, from the divider's differential crossing to the pin at vdd/2) and by 14.9 ps in the Q chain, over the 15 ps of `outbuf_delays` (quad bench, `signoff sim benches/crossings.toml quad --samples 0 -j 4` at commit c191d2a, extracted divider, schematic buffer). The row is judged at the five corners, where it reads at most 10.75 ps (sf) in the CI run of commit ba2937a. Ten mismatch samples at ss (same commit) gave up to 18.1 ps.

Cause, as far as it was found: the difference grows with cold and with slow nMOS (tt at −40 °C 9.86 ps, sf 10.75 ps, ss at 105 °C with low passives 5.08 ps), the direction in which the spine driver's rise delay less its fall delay moves with the corner's n/p ratio (outbuf delay spread note). The buffer's inner nodes were not probed at this crossing, so the share of each stage is not known.

The first attempt was the buffer of commit ee89922.

## Second attempt, reverted

We widened the second-stage pMOS of all four chains from 10 to 14 µm (7 fingers of 2 µm, commit c8eec0e), which moves the pin's rise against its fall by about −9 ps at tt and −12 ps at the cold crossing. The quad bench, run once a corner outside CI with `--samples 0 -j 1`, then gave:

| Corner | `outbuf_delays` | Duty (worst cycle) | Buffer power |
|---|---|---|---|
| tt | 4.47 ps | 50.38 % | 6.38 mW |
| ss | 7.84 ps | 50.26 % | 5.81 mW |
| ff | 4.61 ps | 50.43 % | 7.03 mW |
| sf | 0.91 ps | 50.19 % | 6.35 mW |
| fs | 6.50 ps | 50.51 % | 6.41 mW |
| ss, 1.71 V, −40 °C, high passives | 8.78 ps | 49.59 % | 5.58 mW |

The eight other crossings stayed within 9.34 ps and 49.59 to 50.72 %. In the CI run of the merge (commit 9621ae6), however, the divider bench with the buffer as its load read `full_swing_divides = 0` at fs, so `divider_full_swing`, met at every corner before, failed, and the planted fault on that row could catch nothing. The change was reverted.

## Why the divider stopped dividing with the second attempt

The full-swing test of the divider bench starts every frequency from the symmetric operating point with no initial condition, and the divider must leave its common-mode state within the 40 settling cycles. We reran the divider bench at fs on the build of commit 8852167 (the buffer of commit c8eec0e) and on the buffer of commit ee89922 (`signoff sim signoff/thiquad.toml divider --corner fs -j 1`, extracted divider, schematic buffer) and read the input cycle at which both differential outputs first pass 0.8 V:

| Buffer | 0.6 GHz | 0.8 GHz | 1.2 GHz | 1.5 GHz |
|---|---|---|---|---|
| commit ee89922 | 3.3 | 5.1 | 25.7 | 30.1 |
| 14 µm second-stage pMOS (commit c8eec0e) | 3.6 | never | 25.9 | not run |
| 2.5 µm second-stage nMOS (third attempt) | 3.1 | 4.7 | 25.7 | 30.1 |

With the 14 µm pMOS the divider stayed in its common-mode state at 0.8 GHz. Its differential outputs fell from 0.13 V in the first four cycles to 0.03 V after 80, so that state had become stable at this frequency, and the bench stops at the first frequency that fails. The other rows of the bench were unchanged at fs. Note that the least margin of the test is at 1.2 and 1.5 GHz at fs, where the divider leaves the common-mode state only after 26 and 30 of the 40 settling cycles with every buffer tried.

## Third attempt

We narrowed the second-stage nMOS of all four chains from 3.5 to 2.5 µm and kept the pMOS at 10 µm (commit 3c901bd). The runs below were made on that buffer before it was committed. The pin's falling edge runs through that nMOS, so its fall is delayed and the rise less fall difference moves negative, as with the wider pMOS. The first stage now drives 12.5 µm of gate instead of 13.5 µm, so the divider's load is a little lighter than with the buffer of commit ee89922.

The sizes came from the short bench of the second attempt (a copy of it, outside the repository, on the same extracted divider). Rise less fall, I and Q chains, in ps:

| Second stage on all four chains | tt | ss, 1.71 V, −40 °C, high passives | ff, 1.71 V, 105 °C, low passives | sf | fs |
|---|---|---|---|---|---|
| nMOS 3.5, pMOS 10 µm (commit ee89922) | +7.2, +2.8 | +20.8, +15.2 | +1.6, −2.0 | +11.9, +7.5 | +4.0, −0.7 |
| nMOS 2.5, pMOS 11 µm | −3.8, −7.8 | +8.2, +3.0 | −9.7, −13.4 | +1.7, −2.3 | −7.7, −12.1 |
| nMOS 2, pMOS 11.5 µm | −10.7, −14.5 | +0.5, −4.8 | −16.6, −19.9 | −4.5, −8.5 | −15.1, −19.3 |
| nMOS 2.5, pMOS 10 µm | −1.2, −5.2 | +11.8, +6.6 | −7.2, −10.8 | +4.8, +1.0 | −5.6, −9.8 |

The first row is from the second attempt's run. The last row centers the spread of about 23 ps on zero and keeps the 2 µm fingers of the pMOS, so we kept it.

### Divider bench

`signoff sim signoff/thiquad.toml divider --corner tt,ss,ff,sf,fs -j 2` on the new buffer (extracted divider, schematic buffer) meets every divider row:

| Corner | Lowest locked input | Highest locked input (commit ee89922) | Symmetric start | Free-running edges | Full-swing clocks | CPU |
|---|---|---|---|---|---|---|
| tt | 0.275 GHz | 2.0 GHz (2.0875) | divides | 0 | divides | 124 s |
| ss | 0.2125 GHz | 1.5875 GHz (1.6375) | divides | 0 | divides | 108 s |
| ff | 0.3875 GHz | 2.6 GHz (2.7875) | divides | 0 | divides | 144 s |
| sf | 0.3 GHz | 2.0125 GHz (2.1125) | divides | 0 | divides | 129 s |
| fs | 0.25 GHz | 1.975 GHz (2.0625) | divides | 0 | divides | 125 s |

The highest locked input fell by 0.05 to 0.19 GHz. It is set by the buffer, not by the divider. At ss and 1.6 GHz the divider still divides with 0.36 V of differential swing, but both pins stay at a rail, because the weaker pull-down of the second stage now loses to the coupler's 8 µm pMOS at that small swing. `divider_high` holds 1.5875 GHz at ss against its 1.5 GHz, where it had 1.6375 GHz.

### Quad bench

One run a corner without mismatch, extracted divider, schematic buffer: `signoff sim signoff/thiquad.toml quad --corner tt,ss,ff,sf,fs --samples 0 -j 2` and `signoff sim benches/crossings.toml quad --corner NAMES --samples 0 -j 2` with all ten corners of the crossings file. CPU is the bench's own `cpu_s`.

| Corner | Rise, fall I | Rise, fall Q | `outbuf_delays` | Duty (worst cycle); I, Q | Buffer power | CPU |
|---|---|---|---|---|---|---|
| tt | 307.3, 309.6 ps | 307.8, 312.0 ps | 4.19 ps | 50.32 %; 50.31, 50.13 % | 6.33 mW | 176 s |
| ss | 421.8, 427.1 ps | 426.3, 437.1 ps | 10.76 ps | 50.48 %; 50.47, 50.30 % | 5.77 mW | 216 s |
| ff | 239.5, 240.3 ps | 238.5, 239.2 ps | 0.86 ps | 50.18 %; 50.16, 49.98 % | 6.98 mW | 215 s |
| sf | 317.6, 313.9 ps | 317.5, 315.6 ps | 3.72 ps | 49.76 %; 49.94, 49.77 % | 6.30 mW | 192 s |
| fs | 303.4, 309.9 ps | 304.6, 313.3 ps | 8.70 ps | 50.61 %; 50.59, 50.39 % | 6.36 mW | 187 s |
| ss, 1.71 V, −40 °C, R and C high | 404.5, 392.7 ps | 411.2, 405.6 ps | 11.79 ps | 49.36 %; 49.47, 49.41 % | 5.52 mW | 206 s |
| ff, 1.71 V, 105 °C, R and C low | 289.2, 297.8 ps | 290.2, 299.9 ps | 9.76 ps | 50.70 %; 50.69, 50.50 % | 5.95 mW | 161 s |
| ss, 1.71 V, 105 °C, R and C low | 376.4, 383.7 ps | 379.6, 390.6 ps | 11.07 ps | 50.66 %; 50.65, 50.43 % | 5.75 mW | 219 s |
| ff, 1.89 V, −40 °C, R and C high | 259.6, 259.4 ps | 258.4, 258.6 ps | 0.29 ps | 50.18 %; 50.13, 49.94 % | 6.97 mW | 184 s |
| tt, 1.71 V | 337.1, 337.5 ps | 338.4, 341.7 ps | 3.31 ps | 50.22 %; 50.20, 50.03 % | 5.67 mW | 189 s |
| tt, 1.89 V | 283.5, 287.0 ps | 283.6, 288.8 ps | 5.22 ps | 50.39 %; 50.38, 50.21 % | 7.03 mW | 195 s |
| tt, −40 °C | 303.4, 300.6 ps | 302.7, 301.1 ps | 2.78 ps | 49.78 %; 49.97, 49.81 % | 6.21 mW | 186 s |
| tt, 105 °C | 314.9, 322.1 ps | 316.2, 326.4 ps | 10.22 ps | 50.67 %; 50.65, 50.45 % | 6.50 mW | 182 s |

sf and fs of the crossings file gave exactly the figures of the sign-off corners (CPU 161 and 198 s), so they are not repeated.

- `outbuf_delays` is at most 10.76 ps (ss) at the five corners and 11.79 ps at the cold crossing, where it was 21.10 ps. Rise less fall runs from −10.8 ps (Q at ss) to +11.8 ps (I at the cold crossing).
- Duty reads 49.36 to 50.70 %, and every run divides through the end steps (`trim_ends_divide` = 1).
- The buffer takes 6.33 mW at tt against 6.32 mW with the old buffer (commit c191d2a). It reads 7.03 mW at 1.89 V, where the old buffer read 7.02 mW, over the plan's 7.0 mW for the buffers and the spine as before.
- The five corners and ten crossings took 2867 CPU-seconds, the divider bench 630.

Not run: the mismatch samples at tt and ss (the ss run of commit c191d2a had 17.1 and 18.1 ps in two of ten samples with the old buffer), the divider bench at the crossings, the extracted buffer and a CI run. The quad crossings note still holds the figures of commit c191d2a.

## Under mismatch at ss

The mismatch sweep of commit 1cdf09d (100 samples at ss, 1.71 V, 105 °C, four of them rerun after a time-out) gave rise against fall delay differences of 13.8 ps mean, 6.1 ps sigma and 30.9 ps worst, and 39 samples over 15 ps, with this buffer. `outbuf_delays` is judged at the five corners without mismatch and reads 10.76 ps at ss, so no row fails. The narrower nMOS moved the nominal difference at ss, 105 °C to the other sign (pin fall later than rise), and mismatch spreads it. Ten samples at ss with the buffer of commit ee89922 gave 5.9 to 18.1 ps. The share of each stage's mismatch has not been found. Not mended; it stands on the pending list as `outbuf_delays_mismatch`.
