# Quad bench CPU in CI

In the review's CI run of commit 0785b1d the quad bench took 4479 CPU-seconds over its fifteen runs (five corners and ten mismatch samples at tt), 75 of the run's 415 CPU-minutes. We measured where that time goes, cut the two parts that could be cut without touching the circuit or the measurement windows, and found that the trim curve the searches read depends on the order in which its codes are visited.

Every run below is `signoff sim signoff/thiquad.toml quad` on this machine, with the extracted divider and every other block's schematic, single-threaded ngspice, while other sessions kept 12 to 16 of its 8 cores busy. The same work then varies by about 10 % in CPU (the tt corner took 184, 202 and 212 CPU-seconds in three identical runs), so the simulated time of each step is quoted beside its CPU. The runs before a change are of commit f0de6c8, which only adds the CPU figures to the bench of commit 0785b1d and prints the same figures (checked at tt and at samples 1 and 2).

## Where the time goes

The bench now prints the CPU of each step (`cpu_dco_search_s`, `cpu_neutral_s`, `cpu_curve_s`, `cpu_detector_s`, `cpu_trim_s`, `cpu_ends_s`), the simulated time of the chain's run (`chain_run_ns`) and of its trim (`trim_run_ns`), and the number and length of the detector runs. The chain session's CPU is read from `/proc` while it runs, and the detector decks' from the finished children.

| Step, CPU-seconds (simulated time) | tt corner | ss corner | tt, ten samples together |
|---|---|---|---|
| DCO search: two 20 ns probes and the chain's start (28 + 8 periods) | 50.6 (100 ns) | 34.2 | 488 |
| Neutral code held until two windows agree | 11.4 | 27.2 | 148 |
| Curve codes 64 and 192, or one of them at a sample | 23.2 | 23.5 | 148 |
| Detector sweeps, two chop states | 48.1 (1435 ns) | 49.6 (1444 ns) | 720 (28 runs, 19379 ns) |
| Trim codes on the chain | 45.3 (110 ns) | 51.4 (150 ns) | 1570 (3280 ns) |
| End steps 128, 0, 255, 128 | 32.1 | 24.5 | none |
| Whole bench | 211.8 | 211.5 | 3087 |

The chain costs about 0.38 CPU-seconds a simulated nanosecond (a 20 ns probe took 7.6 s, 60 ns from the start 27 s), and a detector run about 0.033. Python, the reads of the chain's waveforms and the operating points are each under a second.

A sample costs more than a corner although it skips the end steps and one curve code. Its trim ran 140 to 390 ns against 100 to 170 ns at the corners, because mismatch puts the two chopped searches 7 to 60 codes apart, and every round of the trim simulated the next trial of each search in turn. Each of those jumps was held 12 periods longer for the adjuster to settle.

## How a sample is told apart

signoff sets `SIGNOFF_SEED` to the sample's seed for a mismatch run and leaves it empty at a corner, and runs the sampled rows, which name no corner, at the typical corner alone. Only two rows have samples, `quad_trimmed_mismatch` on `quad.trimmed_deg` and `duty_mismatch` on `quad.duty_pct`. The bench already read `SIGNOFF_SEED` and skipped at a sample the end steps and the curve code on the side that its searches do not take first, so it prints no `skew_step_ps`, `skew_range_ps` or `trim_ends_divide` there, which no sampled row asks for. The buffer delays and the splitter spacing come from the neutral window that the duty needs, so leaving them out would save nothing.

## Changes

- Tried and reverted: the trim simulated one wanted code a round, the one nearest the code held (commit c5e3bbe), so one search was followed to its end before the chain jumped to the other. It cut the samples' trim from 3280 to 2040 ns of simulated time, about 800 CPU-seconds a CI run, but it moved the mismatch row's trimmed error (table below), so it was reverted (commit 5f5d207) and the trim visits its codes in the earlier order.
- A corner's run starts at the DCO codes that its search settled on there (`CORNER_CODES`) and keeps them when the first window is within half the tolerance, so the two band probes (40 ns) run only on a miss. A sample searches from the start as before, because mismatch moves its fine code from 125 to 175 at tt where the corner's is 155.

## Figures before and after

The corner figures below are of the bench with both changes; the start codes alone leave the trim as it was. At tt, ff and sf every printed figure but the CPU is the same. At ss and fs the trim took 20 ns less, and the end steps, which follow it, start that much earlier. There the figures that the end windows give moved by less than the window's own scatter, and every other figure is the same:

| Corner | skew_step_ps | skew_range_ps | iq_step_ps | CPU before, after | DCO search before, after |
|---|---|---|---|---|---|
| tt | 0.5742, same | 72.61, same | same | 202.3, 191.6 | 47.5, 28.4 |
| ss | 0.6070, 0.6048 | 77.12, 76.80 | 0.3719, 0.3722 | 211.5, 177.0 | 34.2, 21.6 |
| ff | same | same | same | 217.6, 204.4 | 50.8, 32.9 |
| fs | 0.6345, 0.6346 | 80.52, 80.50 | 0.3522, 0.3526 | 233.0, 216.6 | 42.9, 28.1 |
| sf | same | same | same | 176.6, 194.9 | 43.3, 25.3 |

At ss the clock spacing at code 0 alternates by 0.26 ps (standard deviation) from one output period to the next inside the end window, the size of the 0.32 ps change in the range. The trim curve at ss read codes 117, 118 and 124 to 126 up to 0.065° apart in the two orders, under the detector thresholds' resolution of 0.10 to 0.11°, and both searches ended on the same codes with the same trimmed error.

With the reordering, over the ten samples at tt the duty, the untrimmed error, the DCO codes and every detector figure are the same, and the trim's simulated time fell from 3280 to 2040 ns. The trimmed error did not stay the same:

| Sample | Trimmed before | Trimmed after | Applied code before, after | Trim ns before, after | CPU-s before, after |
|---|---|---|---|---|---|
| 1 | 0.008° | 0.414° | 126, 125 | 390, 260 | 302, 233 |
| 2 | 0.216° | 0.280° | 107, 106 | 140, 140 | 182, 182 |
| 3 | 0.080° | 0.094° | 105, 105 | 290, 170 | 269, 181 |
| 4 | 0.234° | 0.747° | 113, 118 | 390, 250 | 451, 281 |
| 5 | 0.072° | 0.184° | 92, 91 | 360, 200 | 299, 178 |
| 6 | 0.062° | 0.083° | 105, 105 | 360, 200 | 341, 205 |
| 7 | 0.331° | 0.575° | 114, 112 | 230, 160 | 249, 175 |
| 8 | 0.469° | 0.619° | 124, 126 | 390, 230 | 360, 226 |
| 9 | 0.478° | 0.398° | 97, 98 | 340, 180 | 308, 171 |
| 10 | 0.126° | 0.340° | 127, 129 | 390, 250 | 326, 201 |

The worst sample moved from 0.478° to 0.747°, inside the 2° limit, and `duty_mismatch` read 50.06 to 50.61 % in both runs.

## The trim curve depends on the code before

Neither order reads a settled curve. After a jump the error approaches its new value over tens of nanoseconds, and the bench reads a code 6 periods after a step of up to 8 codes and 18 periods after a larger one. So every code carries part of the step that led to it, and a different order of the same codes gives a differently biased curve. At sample 1 codes 136, 144 and 160, reached from 192 in the new order, read 0.34 to 0.40° lower than when they were reached from below the neutral code.

We held codes 113 and 118 of sample 4 for 60 periods each on the chain, one after the other and then 113 again (148 CPU-seconds, outside signoff, with signoff's header and cells of that sample):

| Code, reached from | after 6 periods | after 18 | after 60 |
|---|---|---|---|
| 113, from 128 | -5.01° | -0.35° | +0.008° |
| 118, from 113 | -0.31° | -0.34° | -0.38° |
| 113, from 118 | -0.08° | +0.05° | +0.004° |

Settled, code 113 reads 0.00° and code 118 -0.38°, while the trim read 113 as -0.23° before and 118 as -0.75° after. Both figures were off their own code's settled value by 0.2 to 0.4°. The readings settle to within 0.01° after 60 periods from either side, so the figure that the mismatch row judges is uncertain by about that 0.4° in either order, and the change of order moved it within that band.

This is not mended here. To make the trimmed error independent of the order, the applied code can be held about 60 periods (100 ns, about 40 CPU-seconds a run) before its window, and the searches' trials can be read only after their step has settled, which costs more than the reordering saves. Until then the order the trim visits its codes is part of what the bench measures. The earlier order was restored by reverting commit c5e3bbe.

## Not cut

- The detector sweeps, 46 to 52 CPU-seconds a run (1435 ns) and more where a threshold lies outside the fine sweep (samples 4, 6 and 8 ran four or six sweeps). A 60 ps time step in place of 30 ps cost 15.3 against 25.1 CPU-seconds for chop 0 at tt, but moved its threshold from 0.206 to 0.293° and its gain by 1 %, because the pin replicas are behavioural sources whose edges the solver cannot see in advance. The sweep rate sets the threshold's resolution (0.2° between two decisions), and the ±1.5° span is what the mismatch offsets need. Across the ten samples the chop 1 threshold lies within about 1° of the chop 0 threshold's negative, so centring the second sweep there would have kept the chop 1 sweeps of samples 4, 6 and 8 inside the fine sweep. That changes the chop 1 trajectory at every run and was not tried.
- The holds of the trim codes and the start of the chain, whose lengths set the readings above.
- The DCO probes of a sample, whose fine code moves with mismatch.

## What remains

Over the fifteen runs that CI makes, the five corners took 1041 CPU-seconds before and 984 after with both changes, and the ten samples 3087 before and 2033 with the reordering, which was reverted. With the start codes alone the bench saves the corners' two probes, about 60 CPU-seconds a CI run on this loaded machine, and the samples cost what they did. The samples' trim (1570 CPU-seconds) and detector sweeps (720) are the parts left, and a trim that reads settled codes is the mend that both the cost and the figure need. The Python tests under `tests/` (cocotb aside) pass with these changes. CI as a whole was not run.
