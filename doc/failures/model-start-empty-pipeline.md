# The model's phase step started with an empty pipeline, the settling runs with a saturated sample

In the CI run of commit 70ff2b7 `model_overshoot` missed at ff: 30.7 % against at most 20 %, the model's mean trace undershooting to 28.2 ps and the runs' to 21.6 ps. tt gave 17.4 % and ss 14.1 %, and `model_settling` was 10.5 to 11.6 % at all three corners, where it had been 0.2 to 3.0 % before the update was pipelined. At every corner the model settled about 10 % later than the runs, and its error turned about one cycle after theirs from the 200 ps start.

Cause. The settling deck boots the logic with its own clock and stops it on the edge that enters TRACK with the presets. The TDC code is registered on every rising edge, so that boot edge registered the TDC's output before the reference had given a start edge; it decoded to +7, the positive end of the error. The first update after the reference's first edge acts on that sample, through the proportional path at once and through the integrator two updates later, so the runs start with one extra saturated sample of correction. The model's filter loads the presets on the edge of the run's first sample, with nothing in the pipeline.

The logic's own codes show it. Fed with the errors that the logic logged in each settling run and one sample of +7 before the first, the model's filter gives every fine code that the logic drove: 114 of 114 in the long run and 57 to 73 of 57 to 73 in the three offset runs at each of tt, ss and ff. Without that sample 37 to 90 of them agree.

Fix. The logic's d_cosim wrapper (`rtl/thiquad_cosim.sv`) prints the error that the pipeline holds when the first reference edge comes (`pipeline sample=7`), read before that edge updates anything. The loop bench reads it from the placement run, writes it into `settling_setup.json`, checks that every settling run printed the same value, and the model runs from it (`LoopFilter(load_sample=...)`: the edge that loads the presets is then the filter's first update, on that sample). The model bench's own phase step still loads the presets on its first sample's edge. `tests/test_model_timedomain.py` checks the filter against the first 40 codes of the ff run, and `tests/test_loop.py` the reading of the line.

Run again on the CI run's own settling runs at commit 70ff2b7 (the model only, outside CI), the model with the saturated sample in its pipeline follows the runs' mean trace within 1.9 ps rms at tt, 3.6 at ss and 2.3 at ff, and gives these agreement figures over its own stop cycles (58, 52 and 65, all inside the runs' traces):

| Corner | Settling agreement | Overshoot agreement | Model / runs overshoot |
|---|---|---|---|
| tt | 1.8 % | 11.7 % | 20.9 / 23.7 ps |
| ss | 0.9 % | 14.6 % | 25.1 / 29.4 ps |
| ff | 0.9 % | 11.7 % | 24.1 / 21.6 ps |

What remains in the overshoot is the TDC's memory of its previous decision (TDC sampler hysteresis note). The loop bench's run at ff after the fix and the CI run that followed give the figures that the rows judge (README, the closed loop).
