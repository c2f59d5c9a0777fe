# Thiquad

Thiquad is a 400 to 600 MHz quadrature clock IP on SKY130 (1.8 V ±5 %, −40 to 105 °C) for the PHY of a wide stacked-memory interface. It is an all-digital PLL: a 50 MHz reference and a 16-stage TDC close the loop around a three-stage current-starved ring DCO at 800 to 1200 MHz, and a non-self-oscillation-mode (NSOM) divide-by-2, built from two load-modulated dynamic latches with cross-coupled pMOS pairs, gives I and Q. The PHY samples on all four edges, so the design is organised around quadrature accuracy and duty cycle: an 8-bit skew adjuster ahead of the divider trims quadrature, and an XOR detector with a StrongARM comparator reads it back at the output pins.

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

The figures below come from the CI run of commit 9205bd5 (`bash .ci/run` on a clean clone with an empty HOME, which runs `signoff run` on `signoff/divider.toml` and `signoff/thiquad.toml`). The divider is simulated from its extracted layout (capacitance only) in every bench that includes it; every other block is simulated from its schematic with estimated wire loads. The jitter and the other model rows come from the model fitted to that run's block benches; the logic's rows come from its RTL and from the stock OpenROAD flow; every other figure is a simulation of the transistors. Each row gives the worst figure over the corners that the row is judged at (tt, ss, ff, sf and fs unless the row says otherwise) and where it fell. Both configurations ended `SIGNOFF OPEN`: every row below is met except the three marked open, which miss and stand on the pending list, and every planted fault was caught (four in the thiquad configuration, one in the divider's). Every figure of the rows that the CI run of commit 2e09301 also had is the same in both runs. The project's own open items, which signoff does not judge, are listed after the table.

| Row | Limit | Worst figure | Bench | Verdict |
|---|---|---|---|---|
| `dco_low` | at most 800 MHz | 467.3 MHz (ff) | `dco` | met |
| `dco_high` | at least 1200 MHz | 1624.7 MHz (ss) | `dco` | met |
| `dco_overlap` | at least 30 % | 40.46 % (ss) | `dco` | met |
| `bias_settle` | at most 640 ns | 188.3 ns (ss) | `bias` | met |
| `bias_starts` | 1 | 1 at every corner | `bias` | met |
| `divider_low` | at most 0.6 GHz | 0.3875 GHz (ff) | `divider` | met |
| `divider_high` | at least 1.5 GHz | 1.5875 GHz (ss), extracted layout | `divider` | met |
| `divider_quiet` | 0 edges | 0 at every corner | `divider` | met |
| `divider_symmetric_start` | 1 | 1 at every corner | `divider` | met |
| `divider_full_swing` | 1 | 1 at every corner | `divider_swing` | met |
| `divider_low_hot` (the project's own) | at most 0.6 GHz at ff, 1.89 V, 105 °C | 0.6625 GHz, extracted layout | `divider` (divider's configuration) | open: the symmetric start fails below it |
| `divider_high_hot` (the project's own) | at least 1.5 GHz at ff, 1.89 V, 105 °C | 2.6625 GHz, extracted layout | `divider` (divider's configuration) | met |
| `divider_quiet_hot` (the project's own) | 0 edges at ff, 1.89 V, 105 °C | 0, extracted layout | `divider` (divider's configuration) | met |
| `restart_inband_divides` (the project's own) | 1 at ss, 1.71 V, −40 °C | 0: after en is cycled, no division at coarse 9 and 8 | `restart` | open |
| `tdc_lsb` | at most 45 ps | 39.02 ps (ss) | `tdc` | met |
| `tdc_read` | 0 cycles | 0 | `tdc` | met |
| `tdc_dnl` | at most 0.5 LSB | 0.031 LSB (ss) | `tdc` | met |
| `fbdiv_count` | 1 | 1 at every corner | `fbdiv` | met |
| `refbuf_power` | at most 100 µW | 17.73 µW (ff) | `fbdiv` | met |
| `splitter_spacing` | 46 to 54 % | 49.33 % to 51.24 % (ff) | `quad` | met |
| `quad_trimmed` | at most 2° | 0.153° (ss) | `quad` | met |
| `quad_trimmed_stretch` | at most 1° (stretch) | 0.153° (ss) | `quad` | met |
| `quad_trimmed_mismatch` | at most 2°, ten samples at tt | 0.478° (sample 9) | `quad` | met |
| `quad_untrimmed` | reported | 1.00° (ss) to 1.50° (ff); 0.08° to 3.02° over the ten samples at tt | `quad` | reported |
| `duty` | 48 to 52 % | 49.76 % to 50.61 % (fs) | `quad` | met |
| `duty_mismatch` | 48 to 52 %, ten samples at tt | 50.06 % to 50.61 % (sample 3) | `quad` | met |
| `skew_step` | at most 1.2 ps | 0.635 ps (fs); 0.490 ps at ff | `quad` | met |
| `skew_range` | at least 55 ps | 61.83 ps (ff) | `quad` | met |
| `trim_ends_divide` (the project's own) | 1 | 1 at every corner: every output period is two input periods while the code steps from 128 to 0, to 255 and back | `quad` | met |
| `outbuf_delays` | at most 15 ps | 10.76 ps (ss) | `quad` | met |
| `loop_bandwidth` | 0.7 to 2.0 MHz | 0.944 MHz (sf) to 0.991 MHz, worst of N = 16, 20, 24 | `model` | met (model) |
| `loop_peaking` | at most 2 dB | 1.566 dB (sf) | `model` | met (model) |
| `jitter` | at most 15 ps rms | 10.91 ps (ss), an estimate | `model` | met (model) |
| `jitter_stretch` | at most 12 ps (stretch) | 10.91 ps (ss) | `model` | met (model) |
| `cold_start` | at most 40 µs | 22.46 µs (ss) | `model` | met (model, the RTL itself around the fitted plant) |
| `model_step_settles` (the project's own) | 1 | 1 at every corner: the model's phase step settles inside its band | `model` | met (model) |
| `lock_typical` | 1 at tt | 1 | `loop` | met |
| `lock_corners` | 1 at tt, ss, ff | 1 at each | `loop` | met |
| `model_settling` | at most 20 %, tt, ss, ff | 1.83 % (tt); 0.95 % at ss, 0.91 % at ff | `loop` | met (bench-model loop against the model) |
| `model_overshoot` | at most 20 %, tt, ss, ff | 14.61 % (ss); 11.69 % at tt, 11.72 % at ff | `loop` | met (bench-model loop against the model) |
| `power` | at most 20 mW at tt, N = 24 | 11.43 mW, the analog top on transistors; with the logic's 1.13 mW, 12.56 mW for the IP | `loop` | met |
| `logic_bench` | 0 cases | 0 failures | `logic` | met |
| `logic_reset` | 0 outputs | 0 | `logic` | met |
| `flow_setup` | at least 0 ns, slow and fast, 5 % derate | +1.253 ns (slow), +4.744 ns (fast) | `flow` | met |
| `flow_hold` | at least 0 ns, slow and fast, 5 % derate | +0.162 ns (fast) | `flow` | met |
| `flow_routed` | 0 violations | 0 | `flow` | met |
| `logic_power` (the project's own) | at most 2.5 mW at tt | 1.132 mW, routed, typical Liberty, the activity of its own gate-level simulation in LOCK | `flow` | met |

The stretch rows are printed and gate nothing: `quad_trimmed_stretch` and `jitter_stretch` are met at every corner, and `quad_untrimmed` reads 1.00° to 1.50° over the corners. The thiquad configuration's four faults (three patches in `tests/faults`) were each caught, three by a row and one by its own test: a saturated sample given the wrong sign in the logic by `logic_bench` (1 case); one TDC stage left at the symbol's default width by `tdc_dnl` (1.623 LSB at ff) and, as a second fault from the same patch, by its own test on the `jitter` row (`benches/tdc_jitter.py`, which walks the patched TDC at tt and runs the model's cold start and jitter on the plant recorded from a model bench run at tt: 18.14 ps against 15 ps); and the Q latch's load coupling capacitor driven from its own tail's clock by `divider_full_swing` (0 at three corners). The divider's configuration caught its layout fault, a cross-coupled pMOS gate strapped to the wrong track, by LVS.

What stands open, with its reason, is in `signoff/pending`: the divider's common-mode state, which the restart bench (`benches/restart.py`) shows in the chain at ss, 1.71 V, −40 °C after en is cycled, and the divider bench at ff, 1.89 V, 105 °C in the symmetric start, with the divider crossing at ss, 1.71 V, −40 °C that misses its upper edge, symmetric start and square clocks (failure note on the divider's common-mode state after a restart; four attempts, none built), the long mismatch sweep, in which all 100 samples meet both rows but the target's own run lost four samples to time-outs on a loaded machine (below), the output buffer's rise against fall delay under mismatch at ss (39 of 100 samples over 15 ps, a row of the project's own), the fine step, which three attempts have not yet brought inside the plan's 0.04 to 0.06 % at every corner, CI's time, and the TDC's device count (a lighter TDC is built but not merged, because the loop bench at tt misses `model_overshoot` with it). The output buffer's rise against fall delay at ss, 1.71 V, −40 °C with high passives, 21.1 ps with the earlier buffer, is 11.79 ps with the narrower second-stage nMOS (quad crossings note). The whole transistor loop at ff, which did not lock within a fixed 150 cycles at commit 5c13978, locked at commit 38e9f4b, where the run goes on until the lock flag has been high for 66 cycles (the whole transistor loop, below).

## The drawn divider

The divider is the one drawn block of Thiquad. `layout/divider.tcl` draws it in Magic from its schematic with the kit's device generators (`make layout` writes `build/layout/divider.gds`), and `signoff/divider.toml` judges it alone: zero errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and the three divider rows on its extracted netlist at all five corners. In `signoff/thiquad.toml` the divider has its layout key, so every bench that includes it (divider, quad, model and loop) simulates the extracted netlist, capacitance only, and its schematic no longer carries estimated wire loads.

- Each transistor is one finger of the schematic's width in its own guard ring, drawn by the kit's generator with a single gate contact, so every instance carries its own substrate or well tap and the pMOS row shares one n-well.
- The two latches sit back to back on the centre line, each finger mirrored from the other latch's finger in the same slot. The input pairs and the cross-coupled pairs are next to the centre, and a dummy closes each latch on its outer side. The bias mirror, the gate clamps, the bias resistors and the coupling capacitors are at the outer ends and in the rows above and below.
- Sources and drains are strapped by met2 tracks laid over the rows, the gates by one channel between the rows, and a met3 vertical joins each net's tracks, so no output strap leaves the centre 10 um. ck and ckb come in on met4 at the bottom edge, and every port is labelled on metal in the top cell.

In the CI run of commit 2ec77ad, `signoff run signoff/divider.toml` ended `SIGNOFF PASS`:

| Figure | Extracted layout | Schematic (CI run of commit 03dac22) |
|---|---|---|
| Area | 1732.5 um2 (about 40 by 43 um) | |
| DRC, LVS | no violation; 30 devices and 8 ports match | |
| Wiring capacitance | 185.9 fF in all, 11.6 to 12.8 fF on each output (1.4 to 1.6 fF of it to the other outputs' nearest track) | 2 fF a output, estimated |
| `divider_low` | 0.2 GHz, the search's lower end, at every corner | the same |
| `divider_high` | 1.9 GHz (ss); 2.475 to 3.0 GHz at the others | 2.55 GHz (ss) |
| `divider_quiet` | 0 edges at every corner | the same |
| `divider_symmetric_start`, `divider_full_swing` | 1 at every corner | the same |
| Layout fault `divider_layout_swapped_gate` | caught by LVS | |

The wiring figures are Magic's extraction of that layout (`signoff extract`, `make extract`). The first drawing, with tracks across the whole block, put 27 fF on each output, and the extracted divider then locked only up to 1.1 GHz at ss (design failure notes). The divider bench's phasor estimate probes the schematic's devices by name, so on the extracted netlist it is not made; `make divider-lr` makes it from the schematic.

With the extracted divider in place of its schematic, the rows of the CI run of commit e6e881f moved as follows against the CI run of commit 03dac22 (worst corner in brackets):

| Row | Schematic divider (03dac22) | Extracted divider (e6e881f) |
|---|---|---|
| `divider_high` | 2.55 GHz (ss) | 1.9 GHz (ss) |
| `quad_trimmed` | 0.425° (tt) | 0.415° (fs); 0.252° at tt |
| `quad_trimmed_mismatch` | 0.933° | 0.636° |
| `quad_untrimmed` | 2.10° to 4.05° | 2.57° to 5.78° |
| `duty` | 52.71 % (sf), 52.10 % at tt | 52.38 % (sf), 51.70 % at tt, so tt now meets it |
| `duty_mismatch` | 52.84 % | 52.44 % |
| `skew_step` | 1.591 ps (ss) | 1.622 ps (ss) |
| `skew_range` | 59.5 ps (ff) | 60.31 ps (ff) |
| `outbuf_delays` | 48.2 ps (ss), ff met at 6.9 ps | 48.61 ps (ss), ff now misses at 15.92 ps |
| `power` | 10.89 mW | 11.04 mW |
| `lock_typical`, `lock_corners` | locked at tt, ss, ff | locked at tt, ss, ff |

The settling runs use bench models and did not move. The ten transistor cycles cost 44 to 74 % more CPU than on the schematic divider, and at ss their operating point needed a stronger node shunt under signoff's spice settings (design failure notes).

![Divider layout](doc/plots/divider_layout.png)

![Divider sensitivity](doc/plots/divider_lr.png)

The layout plot is `build/layout/divider.gds` drawn by `layout/plot_layout.py` (`make layout-plot`). The sensitivity plot is `make divider-lr LR_WORKERS=4` at commit c191d2a, with the differential output buffer on the divider (1062 CPU-seconds, 107 runs): the least differential sine that still divides by the bench's lock rule, at ten input frequencies, on the extracted netlist at tt and at ss (process, supply and temperature only; the resistor and capacitor corners are not applied outside signoff). The extracted divider needs at most 0.44 Vpp across 0.6 to 1.2 GHz at both corners, and 0.32 Vpp (tt) and 0.47 Vpp (ss) at 1.5 GHz, against the bench's 0.6 Vpp; at ss it does not divide at 2 GHz even at 1.2 Vpp. Below 0.6 GHz the least swing rises, to 0.75 Vpp (tt) and 0.70 Vpp (ss) at 0.2 GHz. Over it lies the phasor model of the reference letter (Section III), fed from the same extracted netlist. Its CL is the loaded output node, from an AC run of the divider in the divider bench with the other latch's outputs held: 37.0 fF at tt and 34.9 fF at ss with outbuf's four coupled inputs, the other latch's gates and the wiring on it, where the earlier prediction had the devices' own capacitance alone, without the 11.6 to 12.8 fF of wiring or outbuf's input. The solid curves take gm1, gm5, RO and the injected current I_Db from the fundamentals of the device currents while the divider divides at 1 GHz and 0.6 Vpp (defined in `model/large_signal.py`); the dashed curves take the devices' small-signal values with both clocks at their common mode. Both take eta from the running divider, in proportion to the swing.

| Least swing | tt | ss |
|---|---|---|
| Simulated, extracted layout | 0.32 Vpp at 1.2 and 1.5 GHz | 0.35 Vpp at 0.6 and 1.2 GHz |
| Model, large-signal values of the extracted layout | 0.77 Vpp at 0.71 GHz | 0.40 Vpp at 0.73 GHz |
| Model, small-signal values of the extracted layout | 0.27 Vpp at 1.29 GHz | 0.23 Vpp at 1.14 GHz |
| Earlier model, schematic small-signal values and device capacitance (commit 2ec77ad) | 0.27 Vpp at 9.3 to 9.6 GHz | 0.35 Vpp at 6.9 GHz |

With the loaded node the model's least swing moves from 6.9 to 9.6 GHz into the band asked of the divider. At ss the large-signal model asks 14 % more than the simulated least swing; at tt it asks 2.4 times as much, and at both corners its range is far narrower than the simulated curve, which stays at or below 0.48 Vpp from 0.45 to 1.5 GHz. The gap that remains has three causes, none of which the letter's linear model carries:

- The effective values depend on the swing. Measured in the same way at 0.4 and 0.8 Vpp (`python3 benches/latch_values.py build/extracted/divider.spice --corner tt --swing 0.4`, commit c191d2a, 13 to 15 CPU-seconds a run), gm1 is 100.5 and 69.6 µS (82.4 µS at 0.6 Vpp) and 1/RO is 40 and 101 µS (64 µS) at tt, and the least swing predicted from those runs is 0.30 and 1.70 Vpp (0.20 and 0.77 Vpp at ss). Near the least swing the outputs swing less (0.12 V at 0.4 Vpp against 0.24 V at 0.6 Vpp, tt) and the values move towards their small-signal ones, which is why the dashed curve lands closer at tt.
- The clock modulates the load as well as the tail. In the run at 1 GHz the model needs 60.3 µS of injected current per volt of output to divide at tt. The pair gives 38.8 µS, and the load's clock-driven current brings it to 51.6 µS, but the letter's model has no term for the load. At ss the pair gives 36.0 µS against 37.5 µS needed, and 42.3 µS with the load. The letter's own injection term, gm1 eta / 4 (26.4 µS at tt), is that of a square-law pair, and this pair switches fully.
- Below about 0.6 GHz the simulated least swing rises far more slowly than the model's. The phasor model is a linear tank at one frequency and loses its range below its centre at omega CL = gm1; the latch, which holds its state between sensing phases, is not such a tank. No run was made to separate this further.

The running divider's device currents imply 34.8 fF (tt) and 34.1 fF (ss) on the node, 6 % and 2 % below the AC figure.

## The closed loop

Under sign-off the `loop` bench (`benches/loop.py`) runs the specification's two-run fallback at tt, ss and ff, N = 24:

1. **Presets.** The corner's settled DCO band table and TDC thresholds are measured afresh with the `dco` and `tdc` benches' own functions. The band that holds 1.2 GHz is taken as the line through the DCO bench's three probes there, because the fine DAC bows 0.15 to 0.24 % above the line between the band's ends (design failure notes). The preset fine code is an eighth of a code below 1.2 GHz, with its fraction loaded into the integrator, and K comes from that line's step and the TDC LSB. No pre-run corrects them.
2. **Settling run.** The DCO, the divider and the feedback divider's first cells are event-driven bench models fitted to that table (`benches/models/bench_models.spice`); the reference buffer, the TDC and the feedback divider's last cell are transistors, and the RTL runs through d_cosim. Four runs start 200 ps late plus 0, ¼, ½ and ¾ LSB. The first runs 112 reference cycles and gives the lock verdict (lock flag high and every continuous phase error within ±3 LSB over the last 64 cycles). The deck boots the logic on its own clock and enters TRACK with the presets on a boot edge before the reference's first edge, and the TDC code registered on that edge is the first sample that the loop acts on (+7, the positive end of the error, in every run so far; the reference has given no start edge by then); the logic prints it, and the model starts from it. Before the runs start, the model is run from the same presets, offsets and first sample, and each offset run stops at the model's undershoot cycle (the minimum of its mean trace after the first zero crossing) plus 20 cycles. Settling time is averaged over the four runs, and overshoot is taken from the mean of the four aligned error traces, in the model and in the runs alike and over the same cycles; these give the two agreement figures. The presets, offsets, first sample and stop cycle go to `settling_setup.json` beside the runs' traces, from which `make model` runs the model again.
3. **Ten cycles on transistors.** The whole deck (analog top with both spine loads, the RTL through d_cosim with bridge delays into kit inverters, the reference through 50 Ω with 1 ns edges and 2 pF of pad, trap at 50 steps a DCO cycle) starts from its operating point with en high, the bias settled and the presets loaded, with the reference placed so that the feedback edge comes 4 LSB late. Every feedback period must be N DCO periods, the fine code must move the way that cancels the error, and the supply power is read over the ten cycles.

After the presets and one short run that places the reference edge, the four settling runs and the ten transistor cycles run side by side, one ngspice process each with its own files, so the bench's wall time is the presets plus its longest run; each run's CPU time is printed, and any run that fails fails the bench. `loop.locked` is 1 only when the settling run locks and the ten-cycle run counts and corrects rightly. In the CI run of commit 6c04a51, with the divider's extracted layout in the ten-cycle deck, the 8-bit adjuster, the differential output buffer and every other block's schematic:

| | tt | ss | ff |
|---|---|---|---|
| Presets: coarse, fine + eighths, K, TDC LSB | 6, 152 + 5/8, 0.325, 31.07 ps | 9, 81 + 6/8, 0.156, 39.02 ps | 4, 174 + 6/8, 0.598, 23.75 ps |
| First sample the loop acts on; model's undershoot cycle; offset runs' stop cycle | +7; 38; 58 | +7; 32; 52 | +7; 45; 65 |
| Settling run from 200 ps: final error, worst over the last 64 cycles, mean frequency error | −12.5 ps, 0.68 LSB, −0.9 ppm | −16.9 ps, 0.72 LSB, +4.6 ppm | −3.3 ps, 0.87 LSB, −11.0 ppm |
| Settling time and overshoot, bench-model loop against the model | 284.7 / 289.9 ns, 23.7 / 20.9 ps | 256.6 / 259.1 ns, 29.4 / 25.1 ps | 324.1 / 321.2 ns, 21.6 / 24.1 ps |
| Agreement, settling and overshoot | 1.83 %, 11.69 % | 0.95 %, 14.61 % | 0.91 %, 11.72 % |
| Ten transistor cycles: start, end, DCO periods a feedback period, fine code's mean move | 90.9 ps, 194.4 ps, 24 every time, +1.28 | 127.8 ps, 129.1 ps, 24 every time, +1.95 | 79.1 ps, 49.9 ps, 24 every time, +0.45 |
| Supply power over the ten cycles (spine buffers and load included) | 11.42 mW | 10.16 mW | 12.95 mW |
| `loop.locked` | 1 | 1 | 1 |
| CPU: presets with the placement run, first settling run, three offset runs together, ten cycles, whole bench | 221, 435, 759, 662, 2077 s | 192, 416, 679, 608, 1895 s | 256, 418, 839, 760, 2273 s |
| Wall time of the bench in CI (beside the other benches) | 1405 s | 1316 s | 1535 s |

At tt the ten transistor cycles start 2.9 LSB late and the error still grows to 194 ps although the fine code rises by 1.3: the DCO in the whole deck runs slower at the preset than the probes of the DCO bench say (about 0.09 %, 1.5 to 2 fine codes, in the run of e6e881f). Most of that was numerical: the logic's XSPICE devices made ngspice lower trtol to 1, and at the 16.7 ps maximum step the ring then ran 495 ppm (one fine code) below a run at 4 ps. The transistor runs now take trtol 2, as the DCO bench does, and KLU, which put the ring within 16 ppm of the 4 ps run and took the ten cycles at tt from 690 to 448 CPU-seconds on a shared machine with the same counts, corrections and power (failure note on the loop and model benches' CPU). The table above is from before that change. The loop corrects the right way, but ten cycles are too few to pull it in; the whole runs below show the same loop pulling in a larger preset error. In the CI run of commit 70ff2b7 the model started from an empty pipeline, while the logic acts first on the TDC code registered on its boot edge; the ff overshoot agreement was then 30.7 % (design failure notes). In the CI run of commit e6e881f, with the 7-bit adjuster and the single-ended buffer, the ten cycles took 11.04 mW at tt, and the ss overshoot agreement was 25.3 %.

### The whole transistor loop (`make loop`)

`make loop` runs the whole deck from a 200 ps phase error, outside CI, until the lock flag has been high for 66 reference cycles (the verdict reads the last 64), at most 250 cycles; until commit 38e9f4b it ran 150 cycles whatever the flag did. It runs with the divider's extracted layout and every other block's schematic. The first run below is the ff run again at commit 38e9f4b, run until lock; the next three are of the final circuits with the pipelined logic, at commit 5c13978 (before the clock gates, which leave the logic bench's 208 cases unchanged), each made once with `make loop CORNER=… N=24`, the three side by side and beside other work; the older runs follow:

| Corner | Commit | Start error | Final error | Worst over the last 64 cycles | Mean frequency error | Power in lock | Verdict | CPU (whole run, bench) | Wall |
|---|---|---|---|---|---|---|---|---|---|
| ff | 38e9f4b | 184.1 ps | +4.4 ps | 0.82 LSB | +2.3 ppm | 12.94 mW | locked (lock flag at cycle 118, run of 184 cycles) | 7425 s, 7603 s | 138 min |
| tt | 5c13978 | 166.8 ps | +17.1 ps | 1.28 LSB | +20.5 ppm | 11.43 mW | locked | 4378 s, 4517 s | 79 min |
| ss | 5c13978 | 171.4 ps | +18.5 ps | 0.68 LSB | −1.9 ppm | 10.16 mW | locked | 3739 s, 3875 s | 68 min |
| ff | 5c13978 | 184.1 ps | +10.0 ps | 1.52 LSB | +26.7 ppm | not read | **not locked within the run** | 5601 s, 5761 s | 101 min |
| tt | 10c7966 | 162.1 ps | −9.4 ps | 1.02 LSB | −17.5 ppm | 10.89 mW | locked | 6714 s, 6843 s | 133 min |
| ff | 10c7966 | 182.2 ps | −1.4 ps | 0.77 LSB | −4.1 ppm | 12.33 mW | locked | 7858 s, 8011 s | 152 min |
| ss | 03dac22 | 169.3 ps | +1.2 ps | 0.62 LSB | +11.6 ppm | 9.65 mW | locked | 3468 s, 3584 s | 61 min |
| ss, extracted divider | e6e881f | 170.5 ps | +5.2 ps | 0.66 LSB | +8.7 ppm | 9.82 mW | locked | 4990 s, 5111 s | 86 min |

In each new run the DCO of the whole deck runs slower at the preset code than the DCO bench's probes say, so the error first grows before the loop turns it: to about 215 ps at tt, and at ff to 458 ps, far past the TDC's range, because at ff the proportional path gives about one fine code for a saturated sample, less than the preset's error, and the pipelined loop's gains pull a frequency error in more slowly than the earlier ones. At ff, in the fixed 150 cycles of commit 5c13978, the lock flag rose only at cycle 117, so it was high over the last 34 cycles, not the 64 that the verdict needs, and `make loop` failed. Run until lock at commit 38e9f4b, the error came inside 2 LSB near cycle 86, the logic entered LOCK near cycle 102 after 16 good samples in a row and raised the flag at cycle 118, when that run reached 32, and the run locked at 184 cycles (whole-loop failure note). The tt run is still pulling in its last few picoseconds at the end (+20.5 ppm over the last 64 cycles). The older tt and ff runs took their presets from the band ends; the ss runs at 10c7966 and 17609f4 never started, because their operating point failed, which the deck's node shunt mended (design failure notes).

The whole run costs 62 to 127 CPU-minutes a corner on the final circuits (127 at ff, run until lock), far over the 30 minutes a corner that the specification allows CI; that is why CI runs the two-run fallback above, which is not shortened below settling.

## Mismatch sweep (`make mismatch-sweep`)

`make mismatch-sweep SAMPLES=100 SWEEP_CORES=5` ran the quad bench with its trim over 100 fixed-seed mismatch samples at ss (1.71 V, 105 °C) at commit 1cdf09d, in a clean clone with an empty HOME, outside CI, on the extracted divider and the other blocks' schematics. A CI run shared the machine for most of it. The target failed, because samples 38, 40, 43 and 44 had not finished within signoff's 15-minute time-out of the quad bench while the machine was loaded (13 to 21 processes on 8 cores). Those four were then rerun in their own folders with the same header, cells and seed, outside signoff, and `benches/mismatch_sweep.py` read all 100: every sample meets both rows.

| Figure | Samples | Mean | Sigma | Worst | Limit | Misses |
|---|---|---|---|---|---|---|
| Quadrature error after trim | 100 | 0.465° | 0.307° | 1.32° (sample 51) | at most 2° | 0 |
| Quadrature error at code 128 | 100 | 1.70° | 1.22° | 6.63° | reported | |
| Duty, worst of I and Q | 100 | 50.68 % | 0.39 % | 51.87 % | 48 to 52 % | 0 |
| Buffer rise against fall delay | 100 | 13.8 ps | 6.1 ps | 30.9 ps | 15 ps, judged without mismatch | 39 |

No search ended at an end of the range (codes 83 to 198). The quad bench took 31230 CPU-seconds over the 100 samples (312 s a sample on the shared machine). `signoff/pending` keeps the sweep open as `mismatch_sweep` until the target runs through by itself on a machine that is not shared.

The buffer's rise and fall delays differ by more than 15 ps in 39 of the 100 samples. `outbuf_delays` is judged at the five corners without mismatch, where it is met (10.76 ps at ss), so no row fails, but the buffer with the narrower second-stage nMOS (commit 3c901bd), which met the cold crossing, moved the nominal ss difference to the other sign, and mismatch spreads it by 6.1 ps. It is on the pending list as `outbuf_delays_mismatch`.

The first sweep (commit 09cf4d6) lost five samples to the bench's detector sweeps: four gave no figure and sample 95 read 4.989° after trim. The sweeps now start the fine run where the wide run's fit places the filter and repeat a run that starts from a false operating point (failure note on the trim searches under mismatch); rerun alone with the same seeds, those five samples trim to 0.15 to 1.23°.

## Plots

![DCO tuning at tt](doc/plots/dco_tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

![Phase noise by source at ss](doc/plots/phase_noise_ss.png)

The tuning plot is the settled band table (each band's ends) that `make loop CORNER=tt` measured at commit 5c13978, with simulated points across the fine code of the three bands nearest 1.2 GHz from `benches/dco_sweep.py` at tt (commit 5639d78, 86 CPU-seconds); its right panel shows each swept point's distance above the line between its band's ends, the fine DAC's bow of 0.18 to 0.20 % near fine code 96. It is drawn by `benches/plot_dco.py`. The lock plot is the phase error of the whole transistor run at tt at commit 5c13978, drawn by `benches/plot_lock.py`: the error first grows to about 215 ps, because the whole deck's DCO runs slower at the preset than the probes, and the loop then pulls it in over about 2 µs. The phase noise plot is the ss model bench's estimate by source (`benches/plot_phase_noise.py`, from the CI run of commit 6c04a51); it is a model estimate from the schematic's simulated device noise. `make plots` remakes the first two from `make loop` at tt, running the fine-code sweep first.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), besides ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys and the sky130A kit under `$PDK_ROOT`. CI runs `signoff run signoff/thiquad.toml` on every landing, and only a run whose last line is `SIGNOFF PASS` is signed off. Until every row is met the run ends `SIGNOFF OPEN`, and `signoff/pending`, which CI prints, lists what is still open and why.

## Set-up

On a fresh machine two commands do all the set-up; each installs the Python packages it needs (`requirements.txt`) and builds the netlists and the logic first:

| Command | What it does |
|---|---|
| `make loop` | the whole transistor loop from a 200 ps phase error at `CORNER=tt` with `N=24` (both can be given), with its verdict, power and CPU time in `build/loop-CORNER/` (62 to 127 CPU-minutes a corner on the final circuits, 127 at ff run until lock; the table above) |
| `make test` | the logic's unit benches in Icarus and the Python unit tests of the benches, the model and the scripts (about a minute) |

Other targets:

| Command | What it does |
|---|---|
| `make signoff` | the whole sign-off of `signoff/thiquad.toml`, as CI runs it (most of the CPU-minutes of the CI run in the CI time section) |
| `make cocotb` | the logic's 208 cocotb cases against the plant model (about 55 CPU-seconds in the logic bench of the CI run of commit ba2937a) |
| `make model CORNER=tt` | the model bench at one corner, then the model run again from the presets, offsets, first sample and stop cycle of the last `make signoff`'s settling runs at that corner (`settling_setup.json`), printing the same step table and agreement figures as the loop bench and the runs it read; it fails when there are none (`LOOP_RUNS` names another folder) (368 CPU-seconds and 6.1 minutes at ff in the clean clone of the CI run of commit 6c04a51, run with an empty HOME; it printed settle error 0.9087 % and overshoot error 11.7206 %, the loop bench's own figures at ff in that run) |
| `make crossings` | the block benches at the crossings of the specification's ranges (the quad bench alone took 36 CPU-minutes over the ten crossings at commit c191d2a; the whole target was not timed since) |
| `make plots` | the tuning and lock plots, from the band table and waveforms of `make loop` at tt, after a sweep of the fine code on the three bands nearest 1.2 GHz (`benches/dco_sweep.py`, 86 CPU-seconds) |
| `make layout` | draws the divider with `layout/divider.tcl` in Magic (`build/layout/divider.gds`, about a second) |
| `make extract` | the divider's extracted netlist, `build/extracted/divider.spice`, by `signoff extract` (seconds) |
| `make layout-plot` | the layout plot, `doc/plots/divider_layout.png` (seconds) |
| `make divider-lr` | the extracted divider's sensitivity (least differential sine that divides, 0.2 to 3 GHz) at tt and ss, over the phasor model's locking range with the loaded node, from the running divider's large-signal values and from small-signal ones, in `doc/plots/divider_lr.png` and `build/divider-lr/phasor_values.csv` (1062 CPU-seconds, 107 runs, at commit c191d2a; `LR_WORKERS`, 4 by default, sets the simulations at once) |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd (`benches/flow.py`, `flow/`): worst setup and hold slack over the slow and fast corners with a 5 % derate, routing violations, and the routed logic's power in LOCK at the typical Liberty from a gate-level simulation of the routed netlist around the plant, in `build/flow` (1472 CPU-seconds at commit 07ec564, outside CI) |
| `make datasheet` | writes `doc/datasheet.md` from the last sign-off reports (`build/signoff/*/report.json`, or `THIQUAD_REPORT`, `DIVIDER_REPORT` and `DATASHEET_RUN` for another run's) and the long runs recorded in `doc/records/long_runs.toml` (a second) |
| `make mismatch-sweep` | the quad bench with its trim over `SAMPLES` (100) fixed-seed mismatch samples at ss, the corner nearest the duty limit in ten-sample runs at ss and tt (commit c191d2a): count, mean, sigma, worst and misses of the trimmed quadrature and the I and Q duty, `build/mismatch-sweep/mismatch_sweep.csv` and `doc/plots/mismatch_sweep.png`; fails unless every sample meets the limits; 31230 CPU-seconds for 100 samples at ss at commit 1cdf09d, four of them rerun after a time-out (312 s a sample on a machine shared with a CI run; 229 s a sample alone at commit 09cf4d6), 2 hours 29 minutes of wall time with `SWEEP_CORES=5` beside the CI run; it failed on four time-outs (the mismatch sweep, above) |
| `make clean` | removes `build/` |

## CI time

`.ci/run` installs what it uses (apt and pip), builds the netlists and the logic, runs `make test`, draws the divider (`make layout`), runs every configuration in `signoff/`, and prints a table of every bench's CPU (summed from the `cpu_s` line that each bench prints last, `benches/cpu_report.py`), `signoff/pending`, its own wall time and its CPU minutes, from the machine's counters and from its own processes. CI's budget is 220 CPU-minutes, which ends within the 120-minute limit on two cores.

The CI run of commit 9205bd5, on a clean clone with an empty HOME and nothing else of this session running on this 8-core machine, printed `CI wall time: 4195 s (69 minutes)` and 478 CPU-minutes by the machine's counters (477 by its own processes), so it is over the budget and `ci_time` stays open. Its stages: the divider's configuration 177 s of simulation, the thiquad configuration's spec stage 3519 s and its four faults 435 s; the packages, the build, `make test` (608 Python tests in 44 s) and the layout took the rest. The benches' own CPU in that run, beside the CI run of commit 2e09301:

| Bench | Runs | CPU-s | CPU-s in the CI run of commit 2e09301 |
|---|---|---|---|
| `loop` (presets, four settling runs and ten transistor cycles a corner) | 3 | 10584 | 5592 |
| `quad` (five corners and ten samples at tt) | 15 | 6171 | 3110 |
| `model` | 5 | 3427 | 1928 |
| `flow` | 1 | 1728 | 1303 |
| `tdc` | 5 | 906 | 467 |
| `divider` in the divider's configuration, five corners and ff at 1.89 V, 105 °C | 6 | 893 | 583 (five corners) |
| `bias` | 5 | 871 | 674 |
| `divider` (lock range, starts, held clocks) and `divider_swing` (square clocks) | 10 | 929 | 710 |
| `fbdiv` | 5 | 632 | 404 |
| `restart` (ss, 1.71 V, −40 °C) | 1 | 600 | |
| `dco` | 5 | 458 | 327 |
| `logic` | 1 | 66 | 55 |
| faults: TDC stage on `tdc_dnl`, on `jitter` (own test at tt), load clock, saturated sign | 12 | 1056 | 639 |
| all benches | 74 | 28322 | 15793 |

The two benches this run adds, the restart bench and the divider bench's sixth corner, took 600 and 176 CPU-s. The benches that did not change took 1.2 to 1.9 times their CPU of the CI run of commit 2e09301 (the loop bench 1.9 times, its ten transistor cycles 654 to 963 CPU-s a corner). The DCO bench at tt, run alone on the idle machine after this CI run (`signoff sim signoff/thiquad.toml dco --corner tt`), took 77.8 CPU-s against 65 a corner in the run of commit 2e09301, so this machine was slower per CPU-second on this day, and more so while CI loaded all eight cores (81.7 to 99.9 CPU-s a corner in the CI run). The two runs' CPU figures therefore do not compare one to one; the cause of the slower machine was not traced. The earlier attempts on CI's time are in `ci_time` and in the failure notes on CPU time. Earlier runs: commit 2e09301 took 2334 s and 267 CPU-minutes, commit 0785b1d 4488 s and 415 CPU-minutes (the design review's run), commit 6c04a51 3448 s and 335 CPU-minutes, and commit ba2937a 3063 s and about 270 CPU-minutes.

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
