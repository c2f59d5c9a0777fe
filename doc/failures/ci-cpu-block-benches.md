# CI CPU time of the flow and the block benches

The CI run of commit 0785b1d that the design review made (Review of the release candidate, N1) spent 2139 CPU-seconds in the flow bench, 779 in the bias bench and 776 in the divider bench (five corners each), and 365 in the DCO bench. The divider bench also runs in the divider's own configuration and again in the fault `divider_load_clock`, so it costs about three times its figure. We measured each of these benches with `signoff sim signoff/thiquad.toml BENCH`, at tt where the bench has corners, before and after each change, and quote the `cpu_s` that the bench prints. The machine was shared with other simulations throughout (load average 10 to 14 on 8 cores), so a `cpu_s` figure can move by about 10 % from run to run with no change at all. Where that matters we quote time points or stage logs as well.

## Flow

The flow bench runs the logic through the stock OpenROAD flow, times it at the slow and fast corners with the 5 % derate, and reads its power in LOCK from a gate-level simulation. The stage logs of the run before the change (the code of commit 0785b1d) show where its CPU went:

| Part | CPU-s before | CPU-s after |
|---|---|---|
| synthesis | 27.3 | 26.1 |
| floorplan | 12.3 | 11.0 |
| global placement | 131.1 | 23.4 |
| rest of placement | 19.5 | 19.4 |
| clock tree | 15.3 | 17.9 |
| global routing (pin access 188 and 91) | 231.2 | 136.5 |
| detailed routing (pin access 190 and 96, again after antenna repair 194 and 100) | 1561.1 | 1166.2 |
| fill and reports | 25.2 | 29.5 |
| timing at two corners, gate-level simulation and power | 37.3 | 41.8 |
| whole bench (`cpu_s`) | 2060.3 | 1471.7 |

Three changes were made:

- Synthesis, floorplan and placement run on one thread, the rest on three. Global placement spent 131 CPU-s at three threads and 24 at one, and it was faster in wall time too. Detailed routing scales with its threads, so it keeps three.
- The cells are padded by two sites in global placement and one in detailed placement (`CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT`). Pin access, which the stock flow runs three times (before global routing, before detailed routing and after the antenna repair), then took about half as long. Detailed routing also started from fewer violations (2815 against 3816, mostly met1 shorts), and its first four passes took 712 CPU-s instead of 997.
- The integral gain `ki` of the loop filter keeps its top five bits at zero. Its dividend is beta times 2^11, below 2^19, and the divisor is at least 1, so those bits never were set, but synthesis could not know it. Synthesis now maps 6157 cells instead of 6261 (738 flip-flops instead of 748, the five bits of `ki` and five sign copies in the filter's registered increment), and the routed design holds 6386 cells instead of 6468. `make test` passes with it, the logic bench runs its 208 cases with no failure and no unknown output after reset, and the four fault patches still apply.

Padding of four sites in global placement and two in detailed placement was tried as well, with the one-thread placement and the `ki` change, outside signoff with the same bench script. It took 1703.5 CPU-s (detailed routing 1374.9, setup slack 0.9612 ns), more than the padding kept here.

An exploratory run with the padding and the one-thread placement but without the `ki` change, outside signoff with the same bench script, took 1335.6 CPU-s, and its detailed routing 1036.5. The difference from the run with the `ki` change lies in the routing passes, whose count and length vary with the placement, and is within the scatter noted above.

The figures of the routed logic, before and after (signoff sim, routed design, no transistor corner):

| Figure | Before | After |
|---|---|---|
| worst setup slack, slow and fast Liberty corners | 0.9024 ns (slow) | 1.2529 ns (slow) |
| worst hold slack | 0.1596 ns (fast) | 0.1621 ns (fast) |
| violations left by the detailed router | 0 | 0 |
| routed cells | 6468 | 6386 |
| core area | 131460 µm² | 129650 µm² |
| logic power in LOCK, typical Liberty | 1.0993 mW | 1.1323 mW |
| cycles to lock in the workload | 133 | 133 |

The logic's power rose by 3 %, nearly all of it in the clock tree (0.541 mW against 0.513) and the combinational cells (0.156 against 0.147), and it stays well inside the 2.5 mW budget. The routed wire is 181.6 mm long against 178.4 mm.

## Divider

The divider bench runs three times in every CI run. The locked limits of the thiquad configuration hold `divider_low`, `divider_high` and `divider_quiet`, and the divider's own configuration, of kind analog, holds the same three rows on the extracted divider alone. Both run the whole bench at five corners on the same extracted netlist. The fault `divider_load_clock` then reruns the bench of the row `divider_full_swing` at its five corners, which is the whole bench once more.

At tt one run simulates 144000 time points: 20 sine-clock runs of the lock search and the symmetric starts (97000 points, each 40 settling and 40 measured cycles at 60 steps a cycle), four square-clock runs (24700), three held-clock runs (21700) and the sensing point. The phasor estimate and the held operating point need device names of the schematic and are skipped on the extraction, as before.

We tried two cuts of a run, and both moved a figure, so neither was kept:

| Change | Verdicts and figures |
|---|---|
| 20 settling cycles in the sine runs instead of 40 | same verdicts at tt, ss, ff and sf, but at fs 0.25 GHz locks only after 30 to 40 cycles, so `f_lock_low_ghz` moved from 0.25 to 0.2625 |
| the same in the square-clock runs | at fs the runs at 1.2 and 1.5 GHz lock only after 20 to 30 cycles, so `full_swing_divides` would have read 0 |
| 50 steps a cycle instead of 60 | at fs `f_lock_low_ghz` moved from 0.25 to 0.2625 and `power_full_swing_mw` from 1.309 to 1.3104 (the other corners were not run) |

The settling cycles were judged again on the waveforms of the five corners' runs with 40, cut at 10, 15, 20 and 30 cycles. The square-clock supply current also still drifts after 20 cycles (0.8 % at 1.2 GHz at tt), so the full-swing power would have moved too.

What can be cut is the work that a configuration does not judge. The bench now takes `--part range` (lock search, symmetric starts, held clocks and sine power) or `--part full_swing` (the four square-clock runs and their power), and runs both by default. We ran the split at tt with copies of the two configurations under `build/`:

| Run at tt | CPU-s | Figures |
|---|---|---|
| whole bench, thiquad configuration | 148.4 | low 0.275 GHz, high 2 GHz, symmetric 1, quiet 0 edges, power 0.1733 mW, full swing 1, 1.3273 mW |
| `--part range` | 143.0 | low 0.275 GHz, high 2 GHz, symmetric 1, quiet 0 edges, power 0.1733 mW |
| `--part full_swing` | 34.0 | full swing 1, 1.3273 mW |
| `--part range` in the divider's configuration | 138.9 | low 0.275 GHz, high 2 GHz, symmetric 1, quiet 0 edges, power 0.1733 mW |

The parts add up to more than the whole run because the machine's load changed between the runs. By time points the full-swing part is 17 % of a run and by CPU about 20 %. With the divider's configuration on `--part range`, and the thiquad configuration split into a range bench and a full-swing bench that the fault reruns alone, a CI run would simulate the range part twice and the full-swing part twice instead of the whole bench three times. That saves one whole run at five corners, about 776 CPU-s or a third of the divider's CPU. With the patch of `divider_load_clock` applied to a copy, the full-swing part at tt read `full_swing_divides` 0 in 20.1 CPU-s, so the shorter bench still catches the fault there (the other corners were not run). The configurations are not changed here.

## Bias and DCO

The bias bench took 136.4 CPU-s at tt and gave `settle_ns` 148.9 (en 148.9, fast ramp 108.0, slow ramp 26.5) and `starts` 1. Its three runs hold 22500 (en step), 39200 (200 ns supply ramp) and 105900 (1 µs supply ramp) time points at 12 ps, and the four calibration runs 6600. The ring does not start before the supply reaches about 1.23 V, 0.70 µs into the slow ramp, yet that part is run at the 12 ps step that the frequency windows need, because ngspice holds one maximum step for a whole run. Run alone in ngspice, the slow ramp's first 0.52 µs cost 22 CPU-s at that step, and 2.8 CPU-s at a 0.2 ns step. Handing the state over to a second deck with the short step would save about 20 CPU-s a corner, but it restarts the solver from node voltages during the start-up that the rows judge, and the settling figures would no longer come from one run. We did not make that change.

The DCO bench took 72.6 CPU-s at tt (`f_low_mhz` 415.02, `f_high_mhz` 1963, `overlap_min_pct` 42.18, ten bands measured). It measures both edges of the bands that reach 800 to 1200 MHz, the two end codes and three fine-step probes, each run about 8 ns long at the step that its windows need, so we found no cut that keeps every measured frequency.

## Effect on CI

The flow bench runs once a CI run, so its change saves about 590 CPU-s (10 CPU-minutes) as measured here. The divider's split would save about 776 CPU-s more once the configurations are changed. Together that is about 23 of the 415 CPU-minutes.

## Not run

The flow after the change was run once, the divider split at tt only, and neither the bias nor the DCO bench at another corner. No whole `signoff run` was made.
