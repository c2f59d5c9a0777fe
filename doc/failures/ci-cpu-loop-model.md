# CI CPU: the loop and model benches

The review's CI run spent 8157 CPU-seconds in the loop bench over tt, ss and ff, 2556 in the model bench over its five corners, and another 2556 in the reruns of the model bench for the fault `tdc_stage_default_width_jitter`. Its longest single ngspice process, a corner's ten transistor cycles, ran for over ten minutes. This note covers what was measured in those two benches, the one cause found and removed in the ten-cycle deck, and what the model bench and its fault leave.

Every run below was made at commit 0785b1d or on the commits that followed it (96c28de to a914f85), on the schematics with the divider's extracted layout, as `signoff sim` sets them up. The machine was shared with three other sessions (a load of 11 to 17 on 8 cores), so CPU-seconds run high against an idle machine. Counts of time points and iterations do not depend on the load.

## Loop bench at tt

`signoff sim signoff/thiquad.toml loop --corner tt` at commit 0785b1d printed:

| Part | CPU-s |
|---|---|
| Presets (DCO band table, TDC walk, reference delay, placement run) | 186.7 |
| Settling run 0 (to the lock verdict) | 449.0 |
| Settling runs 1 to 3 (to the stop cycle 58) | 274.4, 258.7, 272.5 |
| Ten transistor cycles | 726.1 |
| Whole bench (`cpu_s`), wall time | 2167.5, 1247.5 s |

All rows were met (locked 1, settle error 1.83 %, overshoot error 11.69 %, power 11.422 mW). The ten-cycle run is the longest single process, and it is the only one over ten minutes.

## What sets the ten-cycle deck's time points

The deck that run wrote was run again alone with `rusage all` added, and in variants. The bench now prints the same counts for every run (`transistor_timepoints`, `transistor_rejected`, `transistor_iterations`, `transistor_iterations_per_point` and the same for each settling run), read by `spicerun.solver_counts`.

| Ten-cycle deck (296 ns, maximum step 16.67 ps) | Points tried | Accepted | Rejected | Newton iterations | A point | CPU-s |
|---|---|---|---|---|---|---|
| As the bench ran it (trtol lowered to 1, Sparse) | 32452 | 24850 | 7602 | 123029 | 4.95 | 690 |
| `set xtrtol=7`, Sparse | 17844 | 17834 | 10 | 74512 | 4.18 | 399 |
| `set xtrtol=7`, KLU | 17825 | 17818 | 7 | 74486 | 4.18 | 299 |
| `set xtrtol=2`, KLU (taken) | 24342 | 20498 | 3844 | 96310 | 4.70 | 448 |

At one point every 1/50 of a DCO cycle the run needs 17760 points. As the bench ran it, 40 % more points were accepted and another 7602 were rejected. The accepted steps fell to 6 to 11 ps in bursts around every ring edge, at an even rate through the run, not at the reference or logic events. Three shorter runs to 126 ns found the cause:

- the same deck: 13522 points tried, 3101 rejected, 51300 iterations, 278 CPU-s
- `.options itl4=40`: exactly the same counts, so no point failed to converge and every rejection was the truncation error's
- the logic, its bridges and d_cosim replaced by constant code levels: 7587 points, 1 rejected, 31614 iterations, 162 CPU-s

Any XSPICE device in a circuit makes ngspice lower trtol from 7 to 1 (the log says "Reducing trtol to 1 for xspice 'A' devices"). With the logic in the deck, the truncation error then holds the step below its maximum at every ring, divider and buffer edge. The breakpoints of the sources and the bridges cost little: with the tolerance lifted, the run took 84 points (0.5 %) beyond one every maximum step. `set xtrtol=N` in the control block sets the tolerance that ngspice then uses. At 7, the default of an analog deck, the step stays at its maximum, 50 steps a DCO cycle as before, but the ff ring runs fast (below). The transistor runs take 2, as the DCO bench does, which rejects half as many points as 1 and keeps the steps near their maximum between edges. KLU cuts the factor and solve time from 89 to 39 s. Evaluating the devices (278 to 340 s, with the machine's load) is most of what remains. At trtol 7 the Newton iterations a point (4.18) are those of the analog deck without the logic (4.17), so the iterations a point are the circuit's own, and at trtol 2 the retried points bring them to 4.70.

The lowered tolerance did not make the run more accurate. The ring's mean frequency from 20 to 66 ns, before the reference is placed and while the logic holds the preset code (coarse 6, fine 152), was measured in the same deck with KLU:

| Truncation tolerance, maximum step | Ring frequency | Against the 4 ps run |
|---|---|---|
| trtol 1, 4 ps (reference) | 1199.464 MHz | |
| trtol 1, 16.67 ps (the bench as it ran) | 1198.870 MHz | -495 ppm |
| trtol 2, 16.67 ps (taken) | 1199.483 MHz | +16 ppm |
| trtol 7, 16.67 ps | 1199.552 MHz | +73 ppm |
| trtol 7, 8 ps | 1199.475 MHz | +9 ppm |

The DCO bench's probed line gives 1199.513 MHz at that code. The run as it was therefore held the DCO one fine code (0.05 %) slow, and this is much of the slowness of the whole deck against the DCO bench that the README notes for the ten cycles at tt. trtol 2 comes within 16 ppm of the 4 ps run. trtol 7 costs a third less again and is close enough at tt, but not at ff.

The ten cycles' figures at tt, from the deck as the bench ran it and from the variants (all from the same presets and placement code):

| Ten-cycle figure | trtol 1, Sparse | trtol 7, Sparse | trtol 7, KLU | trtol 2, KLU |
|---|---|---|---|---|
| Start and end error | 92.5, 184.7 ps | 96.2, 113.0 ps | 117.6, 128.0 ps | 124.2, 131.0 ps |
| DCO periods a feedback period | 24 every time | 24 every time | 24 every time | 24 every time |
| Fine code's mean move, its sign | +1.375, right | +0.92, right | +1.175, right | +1.175, right |
| Power | 11.422 mW | 11.433 mW | 11.432 mW | 11.430 mW |

The bench's own `ten_cycles` with the change, from the same presets and the same header and cells, gave the trtol 2 and KLU column to every digit (24342 points, 3844 rejected, 96310 iterations, 4.70 a point) in 410.5 CPU-s with its Python, against 726 CPU-s for the ten cycles in the bench's run above. The count and the correction's sign are the same in every deck, and the power moves by 0.1 %. The start error depends on where the feedback divider starts from the operating point and on the feedback period measured in the first cycles, and it moved by up to 25 ps between decks that differ only in the solver. The end error grows much less once the DCO runs at its true frequency.

The ten cycles at ss and ff were run from presets measured at those corners, through a scratch configuration with the loop's cells that runs the bench's `corner_fit`, `presets`, `reference_delay` and `ten_cycles` under `signoff sim`:

| Ten cycles | ss, trtol 2 (taken) | ss, trtol 7 | ff, trtol 2 (taken) | ff, trtol 7 |
|---|---|---|---|---|
| Start and end error | 127.4, 107.2 ps | 128.4, 119.4 ps | 80.0, 205.7 ps | 64.0, -197.5 ps |
| DCO periods a feedback period | 24 every time | 24 every time | 24 every time | 24 every time |
| Fine code's mean move, its sign | +1.95, right | +1.95, right | +0.80, right | -0.30, wrong |
| Power | 10.151 mW | 10.150 mW | 12.960 mW | 12.991 mW |
| Points tried, rejected, Newton iterations | 20413, 1611, 80555 | 17809, 0, 71951 | 28956, 6195, 117874 | 18351, 369, 82338 |
| CPU-s | 343.3 | 259.7 | 490.3 | 384.9 |

The CI run of commit 6c04a51 (trtol 1, Sparse) gave 127.8 and 129.1 ps, +1.95, 10.16 mW and 608 CPU-s at ss, and 79.1 and 49.9 ps, +0.45, 12.95 mW and 760 CPU-s at ff.

At ff with trtol 7 the ring ran at 1201.17 MHz before the reference was placed, about 0.1 % above the preset's 1200 MHz, so the error fell from +64 ps through zero within four cycles and the fine code's mean moved down. The count and the power held, but the correction was judged against the first error and failed, so `loop.locked` would have been 0 at ff. The DCO bench had met the same thing: its deck uses trtol 2 because at the default the ring's period wandered by up to 4e-4 from cycle to cycle at ff. The same short runs to 66 ns were made of the ff deck (preset coarse 4, fine 174, KLU), against a run at 4 ps:

| ff, truncation tolerance, maximum step | Ring frequency | Against the 4 ps run |
|---|---|---|
| trtol 1, 4 ps (reference) | 1200.463 MHz | |
| trtol 1, 16.67 ps (the bench as it ran) | 1199.492 MHz | -809 ppm |
| trtol 2, 16.67 ps (taken) | 1198.968 MHz | -1245 ppm |
| trtol 7, 16.67 ps | 1201.169 MHz | +588 ppm |

At ff no tolerance holds the ring within 0.05 % at 50 steps a DCO cycle, and trtol 2 is the furthest of the three. The ten-cycle rows hold at trtol 1 and 2 because the ring's error there has the sign of the start error, so the error does not cross zero in ten cycles. A finer step would settle it but changes the step a DCO cycle, which was not done. The transistor runs take trtol 2, because it meets the rows at tt, ss and ff, matches the DCO bench and keeps the longest run under ten minutes. It costs half as much again as 7 at tt, and still about 60 % of what the runs cost before. The ff ring's error at this step is left open, and it is also why the ten cycles at ff end far from their start error.

The operating point also converged with KLU and trtol 7 at ss (105 C, 1.71 V) and ff (-40 C, 1.89 V) in short runs of the tt deck with those corners' models (the tt presets, so the DCO ran at 1047 and 1401 MHz), 5420 and 5454 points to 90 ns with 0 and 16 rejected. The whole loop bench was not run again with the change, and neither was the whole run of `make loop`. The settling runs did not change. `make loop` uses the same transistor deck, so it gains the same.

## Tried and not taken

- The settling runs keep trtol 1. Their TDC is transistors, and its thresholds come from the TDC walk, which runs at trtol 1 itself. The tt run's deck for the offset of 0.25 LSB, run alone as it was and with `set xtrtol=7`, took 22397 accepted and 7900 rejected points (113844 iterations, 181 CPU-s) against 11115 and 2910 (63991 iterations, 106 CPU-s). Its first error fell from 207.8 to 180.1 ps, because the placement run that sets the start was made at trtol 1, and the errors differed by up to 35.6 ps over the 62 cycles. Lifting the tolerance there would need the TDC walk, the placement and the settling runs moved together, and the agreement rows checked again. The settling runs are 1254 of the 2167 CPU-s at tt, so this is the largest part that is left, worth about 40 % of it.
- trtol 7 in the transistor runs, the cheapest (above): it failed the correction at ff.
- `.options itl4=40` changed nothing (above).
- `.options bypass=1`, which skips a device's evaluation while its terminals hardly move, took 63 against 82 CPU-s to 66 ns with trtol 7 and KLU, at the same iterations. It moved the ring to 1199.604 MHz, 43 ppm further from the 4 ps run, so it changes what the devices give and was not taken.
- KLU without the lifted tolerance: to 66 ns it gave 1198.864 MHz against Sparse's 1198.870 MHz, so the slow DCO of trtol 1 does not come from the solver.

## Model bench at tt

`signoff sim signoff/thiquad.toml model --corner tt` at commit 96c28de printed `cpu_s = 408.7` (8 min 41 s of wall time). Its fit records its parts' CPU:

| Part | Block benches' functions | ngspice runs | CPU-s |
|---|---|---|---|
| Logic pipeline check | none (Icarus) | 0 | about 1 |
| DCO band table | `dco.band_table` | 4 (calibration, training, checks, step probes) | 112.6 |
| TDC thresholds | `tdc.characterise` | 1 (walk) | 95.1 |
| Divider lock range | `divider.Bench.lock_range` | 7 (0.2 GHz, 0.4 and four bisections at the low end, 1.963 GHz at the top) | 38.4 |
| Bias start-up | `bias.startup` | 1 (en) | 19.7 |
| Cold starts at N = 16, 20 and 24 | none (Icarus) | 0 | about 3 |
| Impulse sensitivity and frozen noise | `noise.oscillator_spectrum` | 2 | about 128 |
| Phase step, fit uncertainty and jitter runs | none (Python) | 0 | about 10 |

Every ngspice run feeds a row's figure. The step probes set the fit's fine-step tolerance, which the uncertainty cases of `model_step_settles` use. The divider's bisections set its lowest dividing frequency, and with 0.3 or 0.4 GHz in place of the 0.275 GHz found, the cold start at N = 24 took 21.00 or 21.52 µs against 21.12 µs and GAIN read another K, so the bisections stay. The ISF run's step was tried at 5 ps before (CI CPU time note), and it moved the jitter. No cut that leaves the figures as they are was found in the model bench. The one repeat seen is inside the TDC walk deck, whose first transient of 30 ns only finds the divider's first edge and is then run again from zero (about 6 % of the walk). It belongs to the TDC bench, which is being replaced, and was left alone here.

## The model-row fault

`tdc_stage_default_width_jitter` plants the TDC stage slip and must turn the `jitter` row from pass to fail. Every row of the model (`model.bw_mhz`, `model.peaking_db`, `model.jitter_ps`, `model.cold_start_us`, `model.step_settles`) is a figure of the model bench, since signoff names a figure by its bench. No other bench prints them: the TDC bench prints `tdc.*` and the loop bench `loop.*`. So no shorter bench can show a model row, and a fault on one reruns the whole model bench at each of the row's five corners, about 5 × 409 CPU-s by the run above. The model bench fits the whole plant afresh (benches share no results), so its rerun simulates the DCO, divider, bias and DCO noise again though only the TDC was patched, about three quarters of its CPU.

signoff offers one lighter way, a fault with its own test (`command` and `says`) in place of `fails`. `benches/tdc_jitter.py` is that test. It walks the TDC of the copy it runs in at tt (`tdc.characterise`, the one patched block), takes the rest of the fit and the DCO's noise spectrum from a record of the model bench at tt (`tests/cases/model_plant_tt.json`), and runs the model's cold start at N = 24 and its jitter runs as the model bench does. It fails when the jitter is over the `jitter` row's limit, which it reads from the locked limits file. The record holds the digests of the schematics and the drawn divider that it stands for, and the test refuses to run once one of them has changed, so a stale record fails the fault check rather than passing it. `python3 benches/tdc_jitter.py --record FOLDER --run "..."` makes it again from a model bench run's folder at tt.

| Run of `python3 benches/tdc_jitter.py` (outside signoff, schematics) | TDC LSB | Largest bin error | K register | Jitter | Exit | CPU-s |
|---|---|---|---|---|---|---|
| Commit 9bb3a9b | 31.065 ps | 0.019 LSB | 83 | 9.582 ps | 0 | 108.6 |
| A copy with `tests/faults/tdc_stage_default_width.patch` and `make netlists` | 36.341 ps | 1.508 LSB | 67 | 18.137 ps | 1, "18.14 ps is over the jitter row's limit of 15 ps" | 108.6 |

At commit 9bb3a9b it gives the model bench's own 9.582 ps. The patched copy's 18.14 ps compares with 18.24 ps from the patched model bench at tt in the CI run of commit 70ff2b7. The test is not a row, and it judges the jitter at tt alone on a recorded DCO, where the row's rerun judged five corners on a DCO simulated afresh. The fault check only has to show that the slip is caught, and the slip lies in the TDC alone, so this is what the fault entry should use. Its cost is about 110 CPU-s, or twice that if signoff runs the test on the clean copy too, against about 2045 CPU-s for the model bench's five corners.
