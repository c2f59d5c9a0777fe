# CI CPU time

The CI run of commit 6c04a51 took 335 CPU-minutes, where the two-core limit allows about 220. This attempt looked for cuts that leave every printed figure of a bench as it was. Each candidate was run at one corner with `signoff sim signoff/thiquad.toml BENCH --corner C --samples 0 -j 1`, before and after, on a machine shared with other sessions, and the bench's own `cpu_s` is quoted. signoff ran these benches on the schematics. The runs before a cut were made at commit ae6d93f and the quad runs after it at commit 3e6f6ba. Where the CPU went was read from a cProfile of the bench script and from the user time of every ngspice process.

## Where the time goes

| Bench (tt unless named) | CPU-s | Parts |
|---|---|---|
| quad | 152 to 174 | chain session 111 s, detector sweeps 40 s, Python under 1 s |
| model | 293 to 323 | fit 190 s (DCO band table 77 s, TDC walk 61 s, divider lock range 35 s, bias 16 s), ISF run 90 s, frozen noise 2 s, Python about 10 s |
| flow (CI run of commit 6c04a51) | 1857 | detailed routing 1389 s, global routing 199 s, global placement 101 s, synthesis 26 s |

The chain deck of the quad bench is held by its maximum step: 19647 time points for 323 ns at tt, one each 16.5 ps against a maximum of 16.7 ps. The model bench spends about 3 % of its time in Python, so vectorising its loops (`timedomain.run`, the ISF interpolation) could save at most 10 s a run and was not done.

## Cuts measured

The quad bench's DCO search started at coarse band 7 at every corner and needed four 20 ns probes where 1.2 GHz sits two bands away (ss, ff and fs, and one tt mismatch sample in ten in the CI run). It now starts at the band in which the chain ran at that corner (`CORNER_COARSE`, changed in `find_codes`, `operating_codes` and `main`). The bracket that the search returns does not depend on where it starts, so a corner whose band has moved costs probes and nothing else.

| Run | Probes | CPU-s | Figures |
|---|---|---|---|
| quad, ss, before | 4 | 195.1 | |
| quad, ss, after | 2 | 187.5 | all 56 printed figures identical |
| quad, tt, before | 2 | 174.1 | |
| quad, tt, after | 2 | 150.8 | all 56 printed figures identical (bands 6 and 7 probed in the other order) |

The two tt runs did the same work, so their difference of 23 CPU-s is the load of the shared machine, and the ss saving of 7.6 CPU-s is of that order too. It is two of the four 20 ns probes against a chain run of 373 ns. Over a CI run this saves two probes at ss, ff and fs and at the mismatch samples whose band lies two away from band 7, about 7 CPU-s each, so roughly 30 CPU-s in all.

The flow bench ran OpenROAD at three threads. At one thread (`THREADS` in the flow bench, commit 99dc35b, run on commit 5454790 with only that value changed, and with the logic unchanged since commit 6c04a51) every one of its 39 printed lines but `cpu_s` is the same as in the CI run of commit 6c04a51, and the placement, clock tree and global routing logs give the same wirelength and overflow. Detailed routing met the same 3816, 1942 and 1817 violations in its first iterations.

| Step | CPU-s, three threads (CI run) | CPU-s, one thread |
|---|---|---|
| global placement (both runs) | 124.8 | 18.9 |
| global routing | 199.4 | 187.0 |
| detailed routing | 1392.8 | 1427.6 |
| whole bench (`cpu_s`) | 1857.0 | 1745.8 |

The CI run had every core busy, which inflates CPU time (synthesis, single-threaded, took 27.1 against 19.9 CPU-s), so a fair saving is about 100 CPU-s, nearly all of it in global placement. The cost is wall time. Detailed routing took 23.8 minutes alone against about 9.5 at three threads, so the bench now takes about 29 minutes, near the loop bench's 22 to 26 minutes a corner in that CI run, and it can lengthen CI on eight cores. On two cores every bench is held by CPU, so the cut would count there, but 100 CPU-s is under 1 % of a CI run, and a flow bench nearly as long as a loop corner would lengthen the eight-core run, so the change was reverted and OpenROAD runs at three threads again.

## Tried and rejected

- Quad chain at 40 steps a DCO cycle in place of 50 (tt): 186.6 against 174.1 CPU-s, so no saving, because the truncation error then sets the step (18056 time points against 19647). The untrimmed error moved from 1.370 to 1.656 deg, the trim code from 114 to 116 and the neutral window count from 3 to 2, far beyond the figures' resolution.
- ISF run of the model bench at 5 ps in place of 4 ps (tt): about 74 against 90 to 96 s for that run by its file times (19354 against 24013 time points), and 309.9 against 322.7 CPU-s for the bench, so about 18 CPU-s a model run or 3 CPU-minutes over the ten model runs of a CI run with the jitter fault. Every figure but the jitter stayed the same, and those moved in their printed digits: `jitter_ps` 9.582 to 9.567, `jitter_ring_thermal_ps` 1.665 to 1.666, `jitter_ring_flicker_ps` 0.823 to 0.812, `jitter_bias_ps` 6.216 to 6.240 and `jitter_dac_ps` 2.292 to 2.300. No verdict changed, but the figures are not the same, so the step stays at 4 ps.
- A `save` line for the TDC walk deck, which the model bench's fit and the TDC bench run without one, so that ngspice keeps every node: the deck run alone took 68.2 against 64.9 user CPU-s and wrote the same `walk.txt` byte for byte. Keeping every vector costs nothing measurable here, so nothing was changed.

## Not tried

- Global placement alone at one thread and the rest of the flow at three, which would keep most of the saving without the wall time.
- The quad bench's detector sweeps (40 CPU-s at tt), which are being changed on another branch.
- The loop bench's settling and ten-cycle runs, whose physics the agreement rows depend on.

The largest parts that remain are all simulator time at a fixed step: the loop bench's runs, the quad chain and detector sweeps over fifteen runs, the model bench's fit and ISF run (ten times a CI run with the jitter fault), and detailed routing. None of them can be cut by more than a few percent without moving figures, so `ci_time` stays open.

## Flow time-out on a loaded machine

The CI run of commit 9a0b91c shared the eight cores with the mismatch sweep, and its flow bench had not finished after its 30-minute time-out (detailed routing started at 16:30 and was still reading pin access 18 minutes later), so the four flow rows gave no value. The time-out is now 60 minutes (commit 6d59d63), and the CI run of that commit measured the same flow figures and ended `SIGNOFF PASS`.

## Fourth attempt

The design review's CI run of commit 0785b1d took 415 CPU-minutes and 4488 s on an idle 8-core machine. `.ci/run` now prints its CPU minutes from the machine's counters and from its own processes, and a table of every bench's CPU summed from the `cpu_s` line that each bench prints last (the tdc and fbdiv benches printed none before). Each change below was measured at one corner with `signoff sim` on a shared machine, and the whole was then measured by the CI run of commit 2e09301 on a clean clone with an empty HOME and nothing else running:

| Bench | CPU-s, commit 0785b1d | CPU-s, commit 2e09301 | Change |
|---|---|---|---|
| loop | 8157 | 5592 | ten transistor cycles with KLU and trtol 2 (failure note on the loop and model benches' CPU) |
| quad | 4479 | 3110 | each corner starts at its own DCO codes (failure note on the quad bench's CPU); the rest is the idle machine |
| model | 2556 | 1928 | none; the idle machine |
| model, jitter fault | 2556 | 81 | own test at tt on a recorded plant |
| flow | 2139 | 1303 | placement on one thread, padded cells, `ki` of 19 bits (failure note on the flow and block benches' CPU) |
| divider, thiquad configuration | 776 | 569 + 141 | square-clock runs in `divider_swing`, so the load-clock fault reruns only them (104 CPU-s) |
| bias, dco, logic | 779, 365, 68 | 674, 327, 55 | none |

CI took 2334 s and 267 CPU-minutes by the machine's counters, so the budget of 220 is still missed by 47 CPU-minutes. The longest single ngspice process was 515 CPU-s (ten transistor cycles at ff), under ten minutes. The run had every core busy for most of the spec stage, and the benches that did not change took 10 to 25 % less CPU than in the review's run, so part of the drop is the load the two runs had, not the changes.

What was tried and not taken is in the three notes named above: a trim that follows one search to its end (it moved the mismatch row's figure), 20 settling cycles or 50 steps a cycle in the divider bench (they moved the fs low edge), trtol 7 in the transistor runs (the ff ring ran 0.1 % fast and the ten cycles corrected the wrong way), `bypass=1` and a higher trtol in the settling runs (they moved the ring and the runs' errors).

Two levers are left. A TDC of 322 devices in place of 472 is built and meets its own rows, the model rows and the loop rows at ss and ff, but the loop bench at tt read `model_overshoot` 20.28 % against 20 % with it, so it is not merged (`tdc_devices` in the pending list). It would take about a quarter of the transistors out of every settling, ten-cycle and walk simulation. The quad bench's ten samples took 2283 of its 3110 CPU-s, most of it in the trim, which reads each code 6 or 18 periods after a step, before the code settles. A trim that reads settled codes is needed for the figure as well as for the cost.
