# Trim searches lost to the detector's chop 0 state under mismatch

We ran `make mismatch-sweep SAMPLES=100` at ss (1.71 V, 105 °C) at commit 09cf4d6, the quad bench with its trim over 100 fixed-seed mismatch samples, extracted divider and schematic blocks, outside CI. Five samples failed the trim:

| Sample | What happened | Figure |
|---|---|---|
| 11, 19, 26, 91 | The wide sweep (±10°) found a threshold in chop 0, but the fine sweep around it saw no change of the comparator's decision, so the bench stopped | none |
| 95 | The comparator never changed its decision over the wide sweep in chop 0, so that search ran to code 255; chop 1 ended at 107 and the mean code 181 was applied with `trim_fail` set | 4.989° after trim |

The other 95 samples meet both rows, at 1.518° or better after trim (mean 0.53°, sigma 0.58°), and every duty figure of the 96 samples read lies between 48.69 and 50.83 %. The detector's offset has a sigma of 1.31° in chop 0 and 1.35° in chop 1, and reaches 3.95°. That is larger than the 0.4° residual that the plan allows after the two chopped searches, and the mean after trim is near the plan's whole 0.6° budget.

Cause, as far as it was found: every failure is in chop 0, and the comparator's outputs do toggle in the failing decks, so the decision that the bench reads at the logic's clock stays on one side. The chop 0 offset and the comparator's hysteresis in those samples were not read, and neither the detector's filter nor the StrongARM's inner nodes were probed. Two weaknesses are visible without that. The logic applies the mean of the two end codes when only one search reaches an end of the range, where the other search's code or the neutral code would have given 0.27° in sample 95. The bench's fine sweep spans ±1.5° around the wide sweep's threshold, which the wide sweep's coarser step and lag may have missed.

Not mended. This is the first attempt at the sweep. `mismatch_sweep` stays in `signoff/pending` with these figures.

## Second attempt

We reran the five failing samples alone, each as one run of the quad bench outside signoff, in a folder with the environment and header that signoff gives a sample (the ss header of sample 1 from `signoff sim signoff/thiquad.toml quad --corner ss --samples 2`, with its seed line set to the sample's number). Sample 95 reproduced its figures exactly (4.989°, codes 255 and 107), so the seeds are those of the 100-sample run. The detector decks were then probed alone, on the pin replicas that the failing runs had written.

Two faults of the bench were found, and neither of the circuit.

- In samples 11, 19, 26 and 91 the detector's null in chop 0 lies 1.8 to 2.9° above zero. The fine sweep around the wide sweep's threshold started the filter (the `.ic` of x and xb) at the level that a null at zero would give, which put it on the far side of the comparator's threshold. On the way up, x - xb then never came back below the threshold, so only the downward pass crossed it and the bench stopped. A threshold well above zero in chop 1 meets the same fault; in this run all four were in chop 0.
- In sample 95 the comparator's threshold lies at -32.5 mV of x - xb (about -2.6° in chop 0 and +2.2° in chop 1, hysteresis below 1 mV), outside the first fine sweep. The wide sweep started x - xb at -0.19 V, and from there the operating point settled on a false solution with the XNOR output near -20 V. The filter's resistor model (`res_xhigh_po`) has a voltage coefficient that drives its resistance to zero near 83 V across it, and xb ran away linearly to about 650 V, so the decision never changed and the bench took the comparator as stuck. From -0.15 V or less the same deck starts at its true operating point.

The comparator was never stuck, and its hysteresis stays below 1 mV in every sample probed, so the latch memory of the earlier StrongARM is not back. Because the chop reverses the comparator's offset, a 33 mV offset costs trim range but not accuracy, and no change of quad_det or strongarm is proposed.

The bench now starts the fine sweep around the wide sweep's threshold where that sweep's fit places the filter, and repeats it at ±3° if its decisions still never change. A detector run whose x or xb leaves the supplies by more than 0.2 V is repeated from three quarters of its initial level, up to three times, and then stops the bench. Only the initial state and the sweep's placement changed, and a sample whose thresholds lie inside the first fine sweep runs exactly as before.

The logic's rule was left as it is. The searches that ran to an end were a fault of the bench, and in a true case of one search clipped (a null a few codes inside the range, pushed over the end by the offset) the mean is closer than the other search's code.

Each sample below was run once at ss (1.71 V, 105 °C) on the extracted divider and the other blocks' schematics. The run before the change is the bench of commit ae6d93f (the same bench and cells as commit 09cf4d6), for samples 1 and 2 the `signoff sim` run named above, and the run after is this commit's. Samples 1 and 2 passed before and have thresholds inside the first fine sweep.

| Sample | Trimmed before | Trimmed after | Duty after (before) | Codes after (chop 0, chop 1, applied) | Thresholds after (chop 0, chop 1) | CPU after |
|---|---|---|---|---|---|---|
| 11 | none | 1.230° | 49.05 % | 102, 176, 139 | +3.14°, -2.39° | 365 s |
| 19 | none | 0.253° | 49.41 % | 86, 170, 128 | +3.30°, -2.58° | 295 s |
| 26 | none | 0.401° | 49.78 % | 63, 144, 104 | +3.05°, -2.76° | 292 s |
| 91 | none | 0.966° | 49.09 % | 119, 160, 140 | +1.48°, -1.82° | 282 s |
| 95 | 4.989° (`trim_fail`; 255, 107, 181) | 0.153° | 49.17 % (49.17 %) | 158, 98, 128 | -2.65°, +2.17° | 368 s |
| 1 | 0.129° | 0.129° | 49.70 % (49.70 %) | 128, 143, 136 | +0.85°, -0.68° | 196 s |
| 2 | 0.338° | 0.338° | 48.86 % (48.86 %) | 112, 112, 112 | -0.21°, -0.29° | 155 s |

Every sample now meets both rows. Sample 11 gives the largest error after trim, 1.23°, with its two searches 74 codes apart; how much of that is the filter's residue between trials was not examined. Before the change, sample 95 took 220 CPU-seconds and the four that stopped took about 120 s each. A sample that goes through the wide sweep now costs about 300 to 370 s, for its extra detector runs. The 100-sample sweep has not been run again with this bench, so `mismatch_sweep` stays in `signoff/pending`.

## The sweep run again

`make mismatch-sweep SAMPLES=100 SWEEP_CORES=5` at commit 1cdf09d (this repair and the buffer of commit 3c901bd), in a clean clone beside a CI run, read 96 samples, and every one met both rows: 0.467° mean after trim, 0.302° sigma, 1.32° worst (sample 51), no `trim_fail`, duty 49.39 to 51.87 %. Samples 38, 40, 43 and 44 gave no figure, because the quad bench had not finished within signoff's 15-minute time-out on the loaded machine. Those four were then rerun in their own folders with the same header, cells and seed, outside signoff (0.09 to 1.09° after trim, duty 50.23 to 51.44 %), so all 100 samples meet both rows: 0.465° mean, 0.307° sigma. The sweep stays open until the target runs through by itself.
