# Divider at the crossings

The divider bench was run once at each crossing of `benches/crossings.toml` (`signoff sim benches/crossings.toml divider --corner NAME`). The runs used the schematic netlists with their estimated wire loads, with the divider loaded by outbuf as it stands and by inv_2 copies on ib and qb. The lock rule and the stimulus are those of `benches/divider.py` (0.6 Vpp differential sine around vdd/2 through 50 ohm, every point started from the symmetric operating point).

| Crossing | Lowest locked input | Highest locked input | Held-clock edges | Symmetric start | Rail-to-rail clocks | Power at 1.2 GHz, rail-to-rail | CPU |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, R and C high | 0.2 GHz or lower | 1.6625 GHz | 0 | divides | divides | 1.16 mW | 86 s |
| ff, 1.71 V, 105 C, R and C low | 0.425 GHz | 3.0 GHz or higher | 0 | divides | divides | 0.99 mW | 107 s |
| ss, 1.71 V, 105 C, R and C low | 0.2 GHz or lower | 2.75 GHz | 0 | divides | divides | 0.91 mW | 106 s |
| ff, 1.89 V, -40 C, R and C high | 0.2375 GHz | 3.0 GHz or higher | 0 | divides | divides | 1.74 mW | 134 s |

The search stops at 0.2 and 3.0 GHz, so an edge given as "or lower" or "or higher" is that limit. Edges inside the search are resolved to 12.5 MHz.

Every crossing now meets 0.6 to 1.5 GHz with the outputs quiet when the clocks are held. The rail-to-rail column uses 30 ps edges at 0.6, 0.8, 1.2 and 1.5 GHz.

Two cases broke at ss, 1.71 V and -40 C and were mended there. The upper edge first came out at 1.4625 GHz because outbuf could not restore the divider's swing, and the reference current was raised for it. Rail-to-rail clocks with 30 ps edges left the divider in its common-mode state at 0.6 and 0.8 GHz, and the XCPP was widened from 3 to 5 um for it. The thinnest margins left are the upper edge at that crossing (11 % above 1.5 GHz) and the lower edge at ff, 1.71 V and 105 C (0.425 GHz, 29 % below 0.6 GHz). Nothing stays open at the crossings.
