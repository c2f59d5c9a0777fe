# The whole loop at ff locks too late for its 150 cycles

`make loop CORNER=ff N=24` at commit 5c13978, the final circuits with the pipelined logic, ended
with `locked = 0`. The run starts 184 ps late. The error then grew for about 20 cycles, to 458 ps,
far past the TDC's range of about 190 ps at ff, before the loop turned it. It came inside 2 LSB near
cycle 45 and stayed within 1.52 LSB (36 ps) over the last 64 cycles, ending at +10 ps. The lock flag
rose only at cycle 117, so it was high over the last 34 cycles, not the 64 that the verdict needs.
The tt run at the same commit shows the same start on a smaller scale (the error grew from 167 to
about 215 ps before it turned), and it locked.

The growth is a frequency error of the preset in the whole deck. The DCO in the whole deck runs
slower at the preset code than the DCO bench's probes say, and the pipelined loop's gains (alpha
22/256, beta 15/8192) pull a frequency error in more slowly than the earlier ones. At ff the
proportional path gives about one fine code for a saturated sample, less than the preset's error,
so the phase runs on until the integrator catches up. Why the flag rose some 70 cycles after the
error entered the band was not traced; the logic's view of the error (its own TDC codes) was not
read from the run.

Not mended. Two fixes are open: a preset read from the whole deck itself (a short run of its DCO at
the preset code), or a longer whole run. The two-run fallback in CI is not affected, and its ff
corner locks (row `lock_corners`).

## Second run, until lock

We changed `make loop` to run until the lock flag has been high for 66 reference cycles, at most 250 cycles, as the specification asks of the whole loop, and ran it again at ff at commit 38e9f4b (the same circuits, with the clock gates), outside CI. The error grew from 184 ps to 457 ps near cycle 36 and came inside 2 LSB only near cycle 86. The logic's own TDC code read +7, the saturated end, until about cycle 75, left TRACK for LOCK near cycle 102 after 16 good samples in a row, and raised the flag at cycle 118, when that run reached 32, so the flag follows the error and the logic's counts. The run ended at 184 cycles with `locked = 1`, +4.4 ps of final error, 0.82 LSB at worst over the last 64 cycles, +2.3 ppm and 12.94 mW (7425 CPU-seconds for the run). The earlier run's reading of an error inside 2 LSB near cycle 45 is not borne out by this run's trace.

The slow pull-in from the preset's frequency error stays, and a preset read from the whole deck would shorten it. It is not mended, but the whole loop at ff now locks.

