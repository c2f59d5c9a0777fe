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

RESULTS_TABLE

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), besides ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys and the sky130A kit under `$PDK_ROOT`. CI runs `signoff run signoff/thiquad.toml` on every landing, and only a run whose last line is `SIGNOFF PASS` is signed off. Until every row is met, the run ends `SIGNOFF OPEN`, and `signoff/pending` lists what is still open and why.

## Set-up

On a fresh machine, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | builds the netlists and the logic, then runs the whole transistor loop at `CORNER=tt` with `N=24` (both can be given) |
| `make test` | builds everything and runs the unit tests of the logic and of the bench measurements |

`make signoff` runs the whole sign-off, as CI does. `make plots` remakes the two plots in `doc/plots/`.

LOOP_TIME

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
