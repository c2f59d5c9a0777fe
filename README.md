# Thiquad

Thiquad is a 400 to 600 MHz quadrature clock IP on SKY130 (1.8 V ±5 %, −40 to 105 °C) for the PHY of a wide stacked-memory interface. It is an all-digital PLL: a 50 MHz reference and a 16-stage TDC close the loop around a three-stage current-starved ring DCO at 800 to 1200 MHz, and a non-self-oscillation-mode (NSOM) divide-by-2, built from two load-modulated dynamic latches with cross-coupled pMOS pairs, gives I and Q. The PHY samples on all four edges, so the design is organised around quadrature accuracy and duty cycle: a 7-bit skew adjuster ahead of the divider trims quadrature, and an XOR detector with a StrongARM comparator reads it back at the output pins.

```
 ref_in ─►[refbuf]─┬──────────────────────────────────────────► start [tdc] ─ q[15:0] ─┐
 50 MHz, 50 Ω      └─► logic clock (inverted reference)                ▲ stop            ▼
                                                                       │        [thiquad_ctrl]
 [bias]─►[dco_dac]─►[dco_ring]─►[splitter]─►[skew_adj]─ ckt/ckbt ─►[divider]─ i,ib,q,qb ─►[outbuf]─► out_i, out_q
            ▲ coarse, fine                      ▲ trim                                    │ fbtap    │ spine
            └──────────── from thiquad_ctrl ────┘                    fb ◄─[fbdiv ÷M]◄─────┘          │
                                                   qdec ◄─[strongarm]◄─[quad_det]◄──────────────────┘
```

Leaf cells are xschem schematics in `cells/`; the feedback divider and the analog top are hand-written SPICE in `spice/`. The control logic is SystemVerilog in `rtl/`: the whole sequencer (RESET, BAND, FREQ, TRACK, GAIN, TRIM, LOCK, hold and bypass) with its registers, and it runs inside the transistor loop through ngspice's d_cosim with Icarus Verilog. The loop model is Python in `model/`. Benches are Python scripts in `benches/` that write plain ngspice decks. `doc/sequencer.rst` describes the logic, `doc/model.rst` the model, `doc/design_review.rst` the review findings and what covers each, `doc/crossings/` the runs at the crossings of the specification's ranges, and `doc/failures/` every design failure met so far with its cause and fix.

## Results

@RESULTS@

## The closed loop

@LOOP@

## Plots

![DCO tuning at tt](doc/plots/dco_tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

![Phase noise by source at ss](doc/plots/phase_noise_ss.png)

@PLOTS@

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), besides ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys and the sky130A kit under `$PDK_ROOT`. CI runs `signoff run signoff/thiquad.toml` on every landing, and only a run whose last line is `SIGNOFF PASS` is signed off. Until every row is met the run ends `SIGNOFF OPEN`, and `signoff/pending`, which CI prints, lists what is still open and why.

## Set-up

On a fresh machine two commands do all the set-up; each installs the Python packages it needs (`requirements.txt`) and builds the netlists and the logic first:

| Command | What it does |
|---|---|
| `make loop` | the whole transistor loop from a 200 ps phase error at `CORNER=tt` with `N=24` (both can be given), with its verdict, power and CPU time in `build/loop-CORNER/` |
| `make test` | the logic's unit benches in Icarus and the Python unit tests of the benches and the model |

Other targets:

| Command | What it does |
|---|---|
| `make signoff` | the whole sign-off, as CI runs it |
| `make cocotb` | the logic's 203 cocotb cases against the plant model (about 95 CPU-seconds) |
| `make model CORNER=tt` | the model bench at one corner, with its phase-step table beside the settling runs of the last `make signoff` |
| `make crossings` | the block benches at the crossings of the specification's ranges (about 40 CPU-minutes) |
| `make plots` | the tuning and lock plots, from the waveforms of `make loop` at tt |
| `make clean` | removes `build/` |

@CPU@

## Files

| Folder | Contents |
|---|---|
| `cells/` | leaf-cell schematics |
| `spice/` | `fbdiv` and the analog top `thiquad` |
| `rtl/` | control logic and its d_cosim wrapper |
| `model/` | the loop model: plant fit, z-domain and time-domain loop, noise, cold start, phasor equations of the divider |
| `benches/` | bench scripts, the clock-spine load, the settling run's bench models, the crossings configuration and the plot scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, the logic's benches (`tests/rtl`, `tests/cocotb`), test inputs (`tests/cases`) and the planted faults (`tests/faults`) |
| `doc/` | design review, sequencer, model, crossing notes, design failures and plots |
