# Buffer rise and fall delays at ss and −40 °C

At ss, 1.71 V, −40 °C with high passives the output buffer's rise delay exceeded its fall delay by 21.10 ps in the I chain (403.0 against 381.8 ps, from the divider's differential crossing to the pin at vdd/2) and by 14.9 ps in the Q chain, over the 15 ps of `outbuf_delays` (quad bench, `signoff sim benches/crossings.toml quad --samples 0 -j 4` at commit c191d2a, extracted divider, schematic buffer). The row is judged at the five corners, where it read at most 10.75 ps (sf) in the CI run of commit ba2937a. Ten mismatch samples at ss (same commit) gave up to 18.1 ps.

The difference was positive at every crossing, from +0.64 ps (ff, 1.71 V, 105 °C, low passives) to +21.10 ps, so the spread of about 20 ps sat around +10 ps. It grows with cold and with slow nMOS, the direction in which the spine driver's rise delay less its fall delay moves with the corner's n/p ratio (outbuf delay spread note). The buffer's inner nodes were not probed at this crossing, so the share of each stage is not known.

## Fix: a stronger second-stage pull-up

The first attempt was the buffer of commit ee89922. In the second we moved the whole spread by strengthening a pull-up on the rising path and kept the stage count, the self-biased AC-coupled input, the driver and the spine load as they were. The pin's rising edge runs through the first stage's nMOS, the second stage's pMOS, the pre-driver's nMOS and the driver's pMOS. Every change was made on all four chains alike, because the coupler after the second stage ties each true chain to its complement.

We sized with a short bench of our own, kept outside the repository: the extracted divider (netlist as signoff gives it), the skew adjuster at code 128 driven by 1.2 GHz square clocks with 60 ps edges through 50 ohm, the schematic buffer into `benches/spine.spice`, quad_det on the pins and a kit inverter on fbtap, 90 ns from the divider's preset state, measured over the last 30 ns with the quad bench's own delay functions. It costs about 20 CPU-seconds a corner. On the buffer of commit ee89922 it gave +20.8 ps (I) and +15.2 ps (Q) at the cold crossing against the quad bench's +21.10 and +14.9 ps, and +7.2 ps at tt against +5.9 ps, so we used it for the shifts and left the figures to the quad bench.

Rise less fall in that bench, I and Q chains, in ps:

| Change on all four chains | tt | ss, 1.71 V, −40 °C, high passives | ff, 1.71 V, 105 °C, low passives | sf | fs |
|---|---|---|---|---|---|
| none (commit ee89922) | +7.2, +2.8 | +20.8, +15.2 | +1.6, −2.0 | +11.9, +7.5 | +4.0, −0.7 |
| pre-driver nMOS 6 to 8 um | −12.8, −17.2 | +0.0, −5.6 | not run | not run | not run |
| second-stage pMOS 10 to 12 um | +2.3, −2.1 | +14.1, +8.8 | not run | not run | not run |
| second-stage pMOS 10 to 13 um | +0.1, −4.4 | +11.2, +5.8 | −5.1, −9.3 | +3.7, −0.6 | −1.8, −6.8 |
| second-stage pMOS 10 to 14 um | −1.9, −6.5 | +8.6, +3.1 | −6.9, −11.4 | +1.5, −3.2 | −3.5, −8.6 |
| second-stage pMOS 10 to 16 um | −5.1, −10.2 | +3.3, −1.9 | −10.6, −15.2 | not run | not run |

- The pre-driver's nMOS is the stiffest handle (about −10 ps a micron), and 8 um overshoots by half. Moving it by less would need a finger width other than 2 um.
- The second stage's pMOS moves the difference by about −2.3 ps a micron at tt and a little more in the cold, so it also narrows the spread by about 4 ps. 14 um keeps the 2 um fingers of the 10 um device.
- The buffer's power rises by about 0.05 mW, because the wider gate loads the first stage.

We kept 14 um (7 fingers of 2 um). The first stage now drives about 17.5 um of gate, so its rising and falling edges into the second stage are slower, but the first stage and its input network are unchanged, so the divider drives the same network as before.

## Results

Quad bench at commit c8eec0e, extracted divider, schematic buffer, one run a corner and no mismatch. The five corners ran with `signoff sim signoff/thiquad.toml quad --corner NAME --samples 0 -j 1`, the eight other crossings with `signoff sim benches/crossings.toml quad --corner NAME --samples 0 -j 1`. CPU is the bench's own `cpu_s`.

| Corner | Rise, fall I | Rise, fall Q | `outbuf_delays` | Duty (worst cycle); I, Q | Buffer power | CPU |
|---|---|---|---|---|---|---|
| tt | 309.9, 313.1 ps | 311.2, 315.7 ps | 4.47 ps | 50.38 %; 50.37, 50.15 % | 6.38 mW | 151 s |
| ss | 432.6, 434.2 ps | 438.3, 446.1 ps | 7.84 ps | 50.26 %; 50.26, 50.12 % | 5.81 mW | 176 s |
| ff | 238.0, 242.7 ps | 238.4, 241.2 ps | 4.61 ps | 50.43 %; 50.38, 50.11 % | 7.03 mW | 177 s |
| sf | 317.8, 317.8 ps | 319.1, 320.0 ps | 0.91 ps | 50.19 %; 50.17, 49.94 % | 6.35 mW | 173 s |
| fs | 307.9, 312.7 ps | 309.4, 315.9 ps | 6.50 ps | 50.51 %; 50.49, 50.26 % | 6.41 mW | 188 s |
| ss, 1.71 V, −40 °C, R and C high | 410.4, 401.6 ps | 418.6, 417.0 ps | 8.78 ps | 49.59 %; 49.65, 49.65 % | 5.58 mW | 199 s |
| ff, 1.71 V, 105 °C, R and C low | 290.8, 299.9 ps | 292.4, 301.7 ps | 9.34 ps | 50.72 %; 50.71, 50.47 % | 6.00 mW | 160 s |
| ss, 1.71 V, 105 °C, R and C low | 381.0, 385.8 ps | 385.1, 393.5 ps | 8.41 ps | 50.51 %; 50.50, 50.28 % | 5.79 mW | 189 s |
| ff, 1.89 V, −40 °C, R and C high | 259.7, 262.6 ps | 259.7, 261.6 ps | 2.94 ps | 50.38 %; 50.32, 50.04 % | 7.02 mW | 175 s |
| tt, 1.71 V | 340.6, 341.5 ps | 342.9, 346.3 ps | 3.38 ps | 50.24 %; 50.23, 50.04 % | 5.71 mW | 181 s |
| tt, 1.89 V | 285.3, 290.2 ps | 286.2, 292.1 ps | 5.89 ps | 50.47 %; 50.47, 50.25 % | 7.08 mW | 199 s |
| tt, −40 °C | 304.5, 304.8 ps | 304.8, 305.5 ps | 0.69 ps | 50.16 %; 50.16, 49.93 % | 6.25 mW | 174 s |
| tt, 105 °C | 318.9, 324.7 ps | 320.6, 328.9 ps | 8.31 ps | 50.58 %; 50.56, 50.34 % | 6.55 mW | 182 s |

- `outbuf_delays` is at most 7.84 ps at the five corners and 9.34 ps at the crossings. Rise less fall now runs from −9.3 ps (Q at ff, 1.71 V, 105 °C) to +8.8 ps (I at the cold crossing).
- Duty reads 49.59 to 50.72 %, where it read 48.78 to 50.18 % before.
- Every run divides through the end steps (`trim_ends_divide` = 1).
- The buffer takes 0.05 mW more than before. It reads 7.02 to 7.08 mW at 1.89 V and 7.03 mW at ff, over the plan's 7.0 mW for the buffers and the spine, where the old buffer read 7.02 mW at 1.89 V.

Not run: the mismatch samples (tt and ss), the divider bench with the new buffer, and a CI run. Until the ss mismatch run is repeated, `quad_ss_cold` stays on the pending list. The quad crossings note still holds the figures of commit c191d2a.
