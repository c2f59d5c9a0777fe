# Divider at the crossings

The divider bench was run once at each crossing of `benches/crossings.toml` (`signoff sim benches/crossings.toml divider --corner NAME`) at commit 5fd5bb7, outside CI. The divider is its extracted layout (capacitance only), loaded by the schematic of outbuf, with the spine on out_i and out_q and a kit inverter on fbtap. The lock rule and the stimulus are those of `benches/divider.py` (0.6 Vpp differential sine around vdd/2 through 50 ohm, every point started from the symmetric operating point).

| Crossing | Lowest locked input | Highest locked input | Held-clock edges | Symmetric start | Rail-to-rail clocks | Power at 1.2 GHz, rail-to-rail | CPU |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, R and C high | 0.2 GHz or lower | 1.0625 GHz | 0 | fails | fails | 1.22 mW | 87 s |
| ff, 1.71 V, 105 C, R and C low | 0.4875 GHz | 2.2375 GHz | 0 | divides | divides | 1.06 mW | 155 s |
| ff, 1.89 V, 105 C, R and C low | 0.6625 GHz | 2.6625 GHz | 0 | fails | divides | 1.38 mW | 163 s |
| ss, 1.71 V, 105 C, R and C low | 0.3125 GHz | 1.775 GHz | 0 | divides | divides | 0.96 mW | 150 s |
| ff, 1.89 V, -40 C, R and C high | 0.25 GHz | 2.4375 GHz | 0 | divides | divides | 1.87 mW | 177 s |

The search stops at 0.2 and 3.0 GHz, so an edge given as "or lower" is that limit. Edges inside the search are resolved to 12.5 MHz. The rail-to-rail column uses 30 ps edges at 0.6, 0.8, 1.2 and 1.5 GHz.

Two crossings miss. At ss, 1.71 V and -40 C the divider still divides at 1.1 and 1.2 GHz, with 0.61 and 0.54 V of differential swing (peak to peak of i - ib), but outbuf's outputs stay at their rails there, so the upper edge is 1.0625 GHz, where the swing is 0.63 V. The symmetric start fails there for the same reason at 1.2 and 1.5 GHz; with rail-to-rail clocks at 30 ps edges it rests in its common-mode state, I outputs low and Q outputs high. At ff, 1.89 V and 105 C the symmetric start fails below 0.6625 GHz. Both are the state that the restart bench shows in the chain (`restart_inband_divides`), and the cause and the attempts are in the failure note on the divider's common-mode state after a restart. The ff, 1.89 V, 105 C case is also a row of `signoff/divider.toml` (`divider_low_hot`, `divider_high_hot`, `divider_quiet_hot`). Both crossings stay open in `signoff/pending`.

The earlier crossing runs, on the schematic with estimated wire loads before the divider was drawn, met every row at the first four crossings (upper edge 1.6625 GHz at ss and -40 C). The drawn divider's output wiring took the upper edge there below 1.5 GHz, and no crossing was rerun after the layout until now.
