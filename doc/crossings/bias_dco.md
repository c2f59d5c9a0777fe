# Bias and DCO at the crossings

The `dco` and `bias` benches were run once at each crossing of benches/crossings.toml with `signoff sim`, on the schematic netlists. Every row held, so nothing was mended for the crossings. The rows are those of the five corners: dco_low (at most 800 MHz), dco_high (at least 1200 MHz), dco_overlap (at least 30 %), bias_settle (at most 640 ns) and bias_starts.

| Bench | Crossing | Figures | Met |
|---|---|---|---|
| dco | ss_cold | f_low 329.8 MHz, f_high 1641.6 MHz, overlap 40.1 %, fine step 0.030 % at coarse 9 | yes |
| dco | ff_hot_low | f_low 514.8 MHz, f_high 1886.4 MHz, overlap 42.8 %, fine step 0.054 % at coarse 5 | yes |
| dco | ss_passives_low | f_low 491.7 MHz, f_high 1663.2 MHz, overlap 41.3 %, fine step 0.038 % at coarse 6 | yes |
| dco | ff_passives_high | f_low 345.6 MHz, f_high 2293.2 MHz, overlap 43.9 %, fine step 0.048 % at coarse 8 | yes |
| bias | ss_cold | settling 148 ns after en, 115 ns after a 200 ns ramp, 13 ns after a 1 us ramp; starts | yes |
| bias | ff_hot_low | settling 147 ns after en, 96 ns and 41 ns after the ramps; starts | yes |
| bias | ss_passives_low | settling 133 ns after en, 90 ns and 34 ns after the ramps; starts | yes |
| bias | ff_passives_high | settling 147 ns after en, 103 ns and 0 ns after the ramps; starts | yes |

The fine step is a budget of the architecture, not a row. It leaves the 0.04 to 0.06 % window at ss_cold (0.030 %) and ss_passives_low (0.038 %), as it does at ss (0.031 %) and ff (0.069 %). At the slow crossings 1.2 GHz sits high in the code range, where vtop is close to the supply and the ring's frequency rises more slowly with its current. This stays open.

The disabled bias draws at most 0.18 uA (ff_hot_low, leakage of the lvt diode and DAC). Every run ended with the start-up's kick released (its gate at the supply).
