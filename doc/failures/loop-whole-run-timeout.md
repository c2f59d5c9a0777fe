# Whole transistor loop stopped by the bench time-out

`make loop` at tt, ss and ff (commit f49ca4c, N = 24, run side by side with a CI run on the same machine) ended without a verdict: signoff stopped each run after the loop bench's 100-minute time-out. The presets had taken 241 to 293 CPU-seconds, and the whole transistor deck (150 reference cycles plus the placement, 3.1 µs at a fixed step of 16.7 ps, 50 steps a DCO cycle) had run for about 95 minutes without finishing.

The time-out had been set for CI's two runs, which take about 40 minutes a corner, and the whole run is far longer: at the plan's 15 CPU-minutes per simulated microsecond it needs about 47 minutes on an idle core, and these runs shared the machine with five other simulations. How far each run had come when it was stopped is not known: the deck writes its waveforms only at the end.

The loop bench's time-out is now 300 minutes. It bounds only how long a run may take, not what it must show, and CI's two runs stay well inside it. `make loop` was started again at tt, ss and ff with that setting; the README gives their results.
