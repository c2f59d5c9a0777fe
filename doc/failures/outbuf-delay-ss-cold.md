# Buffer rise and fall delays at ss and −40 °C

At ss, 1.71 V, −40 °C with high passives the output buffer's rise delay exceeds its fall delay by 21.10 ps in the I chain (403.0 against 381.8 ps, from the divider's differential crossing to the pin at vdd/2) and by 14.9 ps in the Q chain, over the 15 ps of `outbuf_delays` (quad bench, `signoff sim benches/crossings.toml quad --samples 0 -j 4` at commit c191d2a, extracted divider, schematic buffer). The row is judged at the five corners, where it reads at most 10.75 ps (sf) in the CI run of commit ba2937a. Ten mismatch samples at ss (same commit) gave up to 18.1 ps.

Cause, as far as it was found: the difference grows with cold and with slow nMOS (tt at −40 °C 9.86 ps, sf 10.75 ps, ss at 105 °C with low passives 5.08 ps), the direction in which the spine driver's rise delay less its fall delay moves with the corner's n/p ratio (outbuf delay spread note). The buffer's inner nodes were not probed at this crossing, so the share of each stage is not known.

Fix: none yet. This is the first attempt, the buffer of commit ee89922. The open item stands in `signoff/pending` as `quad_ss_cold`.
