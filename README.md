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

The figures below come from one whole sign-off run (`bash .ci/run`, which runs `signoff run signoff/thiquad.toml`) on a clean clone at commit d573bbe (the cells, logic and benches as committed here, apart from the lock plot script and the order of one file write in the loop bench), on the schematic netlists with estimated wire loads and no layout extracted. The CI run of each landing repeats it.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| Transistor loop locks (`lock_typical`) | 1 | not met: the run ended before lock qualified | tt | `loop` |
| Supply power in lock, N = 24 | at most 20 mW | not measured (taken in lock) | tt | `loop` |
| DCO lowest frequency | at most 800 MHz | 507.8 MHz worst | ff | `dco` |
| DCO highest frequency | at least 1200 MHz | 1450.8 MHz worst | ss | `dco` |
| Coarse band overlap | at least 30 % | 39.4 % worst | ss | `dco` |
| Divider lowest locked input, 0.6 Vpp | at most 0.6 GHz | 0.8 GHz worst (missed) | ff | `divider` |
| Divider highest locked input, 0.6 Vpp | at least 1.5 GHz | 1.3 GHz worst (missed) | sf | `divider` |
| Divider output with inputs held | 0 edges | 72 edges worst (missed) | sf | `divider` |

In the same tt loop run, the DCO bench's presets (coarse 7, fine 126, K = 0.278 from a fine step of 0.0497 % and a TDC LSB of 35.8 ps) were corrected by three pre-runs, which measured the settled DCO −12.2 %, +0.59 % and +0.04 % off the target, to coarse 10, fine 55. The loop then started from the preset 200 ps phase error and crossed zero in four reference cycles, but the feedback edge kept moving ahead of the reference, to −635 ps (about 18 TDC LSB), most likely because the DCO was still speeding up as the bias settled. The TDC sat at its low end for about 95 cycles while the fine code came down to 46. The phase was back within 10 ps of zero 2.5 µs after the start, but the 130-cycle run ended before lock could qualify, so `lock_typical` is not met (the worst error over the last 64 cycles was 526 ps, about 15 LSB). The lock transient plot shows this run, and the design failure notes give the cause.

The logic, the register path, the d_cosim bridges, the pre-run placement of the reference and the measurement were all exercised in this run. The loop also locked at tt after each swap of the bring-up below, when the DCO was a bench model.

The `dco` bench reads the ring within about 30 ns of its start, before the bias has recovered from it, and reads high: at tt it gave 1210 MHz at coarse 7, fine 126, where the settled ring runs at 1054 MHz. Its three figures above are therefore optimistic by up to about 13 %, and the bench's fix is on the pending list. The loop bench does not rely on it: it corrects its preset codes from the settled DCO of up to three pre-runs.

Every other row of the specification is open and listed in `signoff/pending` with its reason: the loop at tt (above) and at ss and ff (the bias start-up does not fire there), the divider rows above, the quadrature and duty rows (the `quad` bench is not built), the model rows (bandwidth, peaking, jitter, cold start, agreement), and the logic bench and flow rows.

![DCO tuning at tt](doc/plots/dco_tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

The tuning plot is the band table of `benches/plot_dco.py` at tt, with the same early reading as the `dco` bench. The lock plot is made by `benches/plot_lock.py` from the waveforms of the tt loop run above. That run's own verdict stopped with an error, because its edge pairing dropped feedback edges that came before the reference; the pairing now takes the nearest reference edge, so the same waveforms give `locked = 0` and the plot shows the whole excursion.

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

The tt loop (presets from the DCO and TDC benches, up to three pre-runs of 520 ns that correct the presets and place the reference (three in this run), then 130 tracked reference cycles at 50 time steps a DCO cycle) took about 60 CPU-minutes in the sign-off run above, about 40 of them in the main transient. That is over the 30 minutes a corner that the specification allows, so the corner rows will use its two-run fallback: a settling run with the bench models in `benches/models/bench_models.spice` (DCO, divider, feedback divider and TDC), fitted to that corner's block benches, and ten reference cycles on transistors alone, started in lock, which show the right count and a correction of the right sign. The bench models and the loop bench's `--models` option already exist; the fit and the ten-cycle run are not built yet and are on the pending list. The run is not shortened below settling.

## Bring-up

The loop was first closed with every block as a bench model and the RTL in d_cosim, then the blocks were swapped for their transistors a few at a time, with the loop locked after each swap. These runs were made with `python3 benches/loop.py --models ...` at tt on the schematic, with the sources of the time, and are kept here as a record.

| Bench models | Transistor blocks | Result |
|---|---|---|
| all | none | locked |
| refbuf, dco, fbdiv, tdc, quad | divider, outbuf | locked, 5.6 mW in the transistor blocks |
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
