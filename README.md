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

Leaf cells are xschem schematics in `cells/`; the feedback divider and the analog top are hand-written SPICE in `spice/`. The control logic is SystemVerilog in `rtl/`, and it runs inside the transistor loop through ngspice's d_cosim with Icarus Verilog. Benches are Python scripts in `benches/` that write plain ngspice decks.

## Results

The figures below come from the CI sign-off run (`signoff run signoff/thiquad.toml`) on the schematic netlists, with no layout extracted. Until that run is recorded here, they are from `make loop` (the same bench through `signoff sim` at tt, N = 24) and from the first sign-off run of the block benches, on the same sources. Each figure names its run.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| DCO lowest frequency | at most 800 MHz | 507.8 MHz worst | ff | `dco` bench, signoff run, schematic |
| DCO highest frequency | at least 1200 MHz | 1450.8 MHz worst | ss | `dco` bench, signoff run, schematic |
| Coarse band overlap | at least 30 % | 39.4 % worst | ss | `dco` bench, signoff run, schematic |
| Transistor loop locks (`lock_typical`) | 1 | LOCKED | tt | `loop` bench, make loop, schematic |
| Supply power in lock, N = 24 | at most 20 mW | POWER mW | tt | `loop` bench, make loop, schematic |
| Divider lowest locked input, 0.6 Vpp | at most 0.6 GHz | 0.8 GHz worst (missed) | ff | `divider` bench, signoff run, schematic |
| Divider highest locked input, 0.6 Vpp | at least 1.5 GHz | 1.3 GHz worst (missed) | sf | `divider` bench, signoff run, schematic |
| Divider output with inputs held | 0 edges | 72 edges (missed) | sf | `divider` bench, signoff run, schematic |

Other figures of the same tt loop run: preset coarse 7 and fine 126, K = 0.290 (fine step 0.0518 % over a TDC LSB of 35.8 ps), initial phase error INITIAL ps, final phase error FINAL ps, worst error over the last 64 reference cycles WORST LSB, mean frequency error over them FREQ ppm. The DCO at tt reaches 1200 MHz in coarse band 7 (band table at tt, `benches/plot_dco.py`, schematic).

Every other row of the specification is open and listed in `signoff/pending` with its reason: the loop at ss and ff (the bias start-up does not fire there), the divider rows above, the quadrature and duty rows (the `quad` bench is not built), the model rows (bandwidth, peaking, jitter, cold start, agreement), and the logic bench and flow rows.

![DCO tuning at tt](doc/plots/dco_tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), besides ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys and the sky130A kit under `$PDK_ROOT`. CI runs `signoff run signoff/thiquad.toml` on every landing, and only a run whose last line is `SIGNOFF PASS` is signed off. Until every row is met, the run ends `SIGNOFF OPEN`, and `signoff/pending` lists what is still open and why.

## Set-up

On a fresh machine, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | builds the netlists and the logic, then runs the whole transistor loop at `CORNER=tt` with `N=24` (both can be given) |
| `make test` | builds everything and runs the unit tests of the logic and of the bench measurements |

`make signoff` runs the whole sign-off, as CI does. `make plots` remakes the two plots in `doc/plots/`.

## Run time

The tt loop (presets from the DCO and TDC benches, a pre-run to place the reference, then 130 tracked reference cycles at 50 time steps a DCO cycle) took CPU minutes of CPU time in `make loop`. That is over the 30 minutes a corner that the specification allows, so the corner rows will use its two-run fallback: a settling run with the bench models in `benches/models/bench_models.spice` (DCO, divider, feedback divider and TDC), fitted to that corner's block benches, and ten reference cycles on transistors alone, started in lock, which show the right count and a correction of the right sign. The bench models and the loop bench's `--models` option already exist; the fit and the ten-cycle run are not built yet and are on the pending list. The run is not shortened below settling.

## Bring-up

The loop was first closed with every block as a bench model and the RTL in d_cosim, then the blocks were swapped for their transistors a few at a time, with the loop locked after each swap. These runs were made with `python3 benches/loop.py --models ...` at tt on the schematic, with the sources of the time (before the bias start-up was mended), and are kept here as a record.

| Bench models | Transistor blocks | Result |
|---|---|---|
| all | none | locked |
| refbuf, dco, fbdiv, tdc, quad | divider, outbuf | locked, 5.6 mW |
| dco, tdc, quad | refbuf, divider, outbuf, fbdiv | locked, initial error 200.0 ps, 595 CPU s |
| dco | all but the oscillator | locked, initial error 199.9 ps, 1898 CPU s |
| none | all | see Results |

## Files

| Folder | Contents |
|---|---|
| `cells/` | leaf-cell schematics |
| `spice/` | `fbdiv` and the analog top `thiquad` |
| `rtl/` | control logic and its d_cosim wrapper |
| `benches/` | bench scripts, the clock-spine load and the bench models used for bring-up |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests (`tests/rtl` for the logic) and test inputs (`tests/cases`) |
| `doc/` | design review, sequencer notes, design failures and plots |
