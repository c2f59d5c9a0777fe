# Buffer rise and fall delays at ss and −40 °C

At ss, 1.71 V, −40 °C with high passives the output buffer's rise delay exceeds its fall delay by 21.10 ps in the I chain (403.0 against 381.8 ps, from the divider's differential crossing to the pin at vdd/2) and by 14.9 ps in the Q chain, over the 15 ps of `outbuf_delays` (quad bench, `signoff sim benches/crossings.toml quad --samples 0 -j 4` at commit c191d2a, extracted divider, schematic buffer). The row is judged at the five corners, where it reads at most 10.75 ps (sf) in the CI run of commit ba2937a. Ten mismatch samples at ss (same commit) gave up to 18.1 ps.

Cause, as far as it was found: the difference grows with cold and with slow nMOS (tt at −40 °C 9.86 ps, sf 10.75 ps, ss at 105 °C with low passives 5.08 ps), the direction in which the spine driver's rise delay less its fall delay moves with the corner's n/p ratio (outbuf delay spread note). The buffer's inner nodes were not probed at this crossing, so the share of each stage is not known.

The first attempt is the buffer of commit ee89922.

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

The eight other crossings stayed within 9.34 ps and 49.59 to 50.72 %. In the CI run of the merge (commit 9621ae6), however, the divider bench with the buffer as its load read `full_swing_divides = 0` at fs, so `divider_full_swing`, met at every corner before, failed, and the planted fault on that row could catch nothing. The buffer's first stage now drives 17.5 µm of gate instead of 13.5 µm, which loads the divider's outputs through the coupling network; which of the full-swing frequencies stopped dividing was not read. The change was reverted, so the buffer is again that of commit ee89922. The open item stands in `signoff/pending` as `quad_ss_cold`.

