# Trim searches lost to the detector's chop 0 state under mismatch

We ran `make mismatch-sweep SAMPLES=100` at ss (1.71 V, 105 °C) at commit 09cf4d6, the quad bench with its trim over 100 fixed-seed mismatch samples, extracted divider and schematic blocks, outside CI. Five samples failed the trim:

| Sample | What happened | Figure |
|---|---|---|
| 11, 19, 26, 91 | The wide sweep (±10°) found a threshold in chop 0, but the fine sweep around it saw no change of the comparator's decision, so the bench stopped | none |
| 95 | The comparator never changed its decision over the wide sweep in chop 0, so that search ran to code 255; chop 1 ended at 107 and the mean code 181 was applied with `trim_fail` set | 4.989° after trim |

The other 95 samples meet both rows, at 1.518° or better after trim (mean 0.53°, sigma 0.58°), and every duty figure of the 96 samples read lies between 48.69 and 50.83 %. The detector's offset has a sigma of 1.31° in chop 0 and 1.35° in chop 1, and reaches 3.95°. That is larger than the 0.4° residual that the plan allows after the two chopped searches, and the mean after trim is near the plan's whole 0.6° budget.

Cause, as far as it was found: every failure is in chop 0, and the comparator's outputs do toggle in the failing decks, so the decision that the bench reads at the logic's clock stays on one side. The chop 0 offset and the comparator's hysteresis in those samples were not read, and neither the detector's filter nor the StrongARM's inner nodes were probed. Two weaknesses are visible without that. The logic applies the mean of the two end codes when only one search reaches an end of the range, where the other search's code or the neutral code would have given 0.27° in sample 95. The bench's fine sweep spans ±1.5° around the wide sweep's threshold, which the wide sweep's coarser step and lag may have missed.

Not mended. This is the first attempt at the sweep. `mismatch_sweep` stays in `signoff/pending` with these figures.
