# DCO fine step spread over the corners

Thiquad architecture (Blocks) gives the fine DAC a step of 0.04 to 0.06 % of f. With the first DAC the dco bench measured 0.031 to 0.069 % near 1.2 GHz over the five corners. The loop calibrates its own gain, so the loop rows held, but the sigma-delta's step and its quantisation jitter follow this figure. All figures below are from the schematic, with the dco and bias benches run alone (`signoff sim ... dco` and `... bias`) at tt, ss, ff, sf and fs, on commit ae6d93f for the first DAC and on that commit with each attempt's uncommitted changes for the attempts. The step in the 800 MHz band is the mean over the band that holds 800 MHz nearest its middle, from its two ends. The DAC currents come from operating points of the bias and the DAC alone, with vtop held at the ring's mean in the bench's middle probe.

## Cause

The ring needs nearly the same DAC current for 1.2 GHz at every corner, while the first fine LSB was a fixed share of the bias current, which follows the poly resistor.

| Corner | Code near 1.2 GHz | DAC current | Fine LSB | DAC current / LSB | DAC g / I | Fine step at 1.2 GHz | Mean step in the 800 MHz band |
|---|---|---|---|---|---|---|---|
| tt | 6, 158 | 0.912 mA | 0.686 µA | 1329 | 0.35 /V | 0.0497 % | 0.103 % |
| ss | 9, 89 | 0.951 mA | 0.561 µA | 1693 | 0.89 /V | 0.0309 % | 0.081 % |
| ff | 4, 177 | 0.880 mA | 0.821 µA | 1072 | 0.21 /V | 0.0687 % | 0.132 % |
| sf | 7, 144 | 0.919 mA | 0.629 µA | 1463 | 0.44 /V | 0.0449 % | 0.091 % |
| fs | 6, 63 | 0.905 mA | 0.729 µA | 1242 | 0.31 /V | 0.0531 % | 0.107 % |

The factor of 2.2 between ss and ff is made up of four parts:

- The fine LSB, 1.46. The reference is VGS(MN1)/R, VGS barely moves (0.70 to 0.73 V), and the xhigh poly resistor is 5.09 kΩ at ss (high, 105 °C) against 3.77 kΩ at ff (low, −40 °C). The high poly and the n diffusion resistors spread alike (1.43 and 1.37), so another resistor does not help.
- The DAC's output conductance, 1.27. At ss vtop sits 0.30 V below the 1.71 V supply, the lvt sources are near triode, and a fine step that lifts vtop takes back a quarter of its current from the other sources (75 % reaches the ring at ss, 95 % at ff).
- The ring's own gain, d ln f / d ln I, 0.70 at ss against 0.78 at ff (1.11).
- The DAC current itself, 0.951 against 0.880 mA (1.08).

A re-proportioned coarse DAC or offset cannot help, because the spread lies in the ratio of the needed current to a fixed LSB.

## Attempts

1. The fine DAC was referenced to the base and coarse current. A replica of the base and coarse sources at 1/14 of their width, switched by the same coarse bits, feeds an nMOS mirror into a pMOS diode (pfine), and the fine sources mirror pfine so a fine LSB is 1/1140 of the base and coarse current. The fine range then scales with the band's own current, so the coarse step was cut from 140 to 56 LSBs of the base to keep the bands overlapping at 800 MHz. The bench's DAC model (`units`) was changed to match, since its first ss run could not size the calibration run at coarse 6, and ss was run again with it. Result: tt 0.0533, ss 0.0397, ff 0.0612, sf 0.0504, fs 0.0552 %. The LSB no longer follows the resistor, but the output conductance at ss and the ring's gain remained (ratio 1.54). The bias bench was not run. Not committed.
2. As attempt 1, with every source of the DAC, its switches, the replica and the bias diode and MP3 twice as wide, so the sources' overdrive falls by √2 at the same currents, and the fine share set to 1/1180. The output conductance at ss fell from 0.90 to 0.53 /V of the DAC current. Result: tt 0.0542, ss 0.0450, sf 0.0524, fs 0.0545 %. At ff the middle probe's two windows differed by 1.04e-4 and 1.17e-4 of f (the bench allows 1e-4), which is the simulator's scatter at that frequency and time step and not a drift, so ff gave no value. The bias bench was not run. Not committed.
3. As attempt 2, with the fine share set to 1/1240 to centre the five corners (fine reference diode 74.4/1 µm), and the DCO and quad benches' DAC models set to match. The dco bench met every row at every corner:

| Corner | Code near 1.2 GHz | DAC current | Fine LSB | DAC g / I | Fine step at 1.2 GHz | Mean step in the 800 MHz band | f_low | f_high | Overlap |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15, 133 | 0.908 mA | 0.693 µA | 0.26 /V | 0.0516 % | 0.061 % | 419.7 MHz | 1728.7 MHz | 59.3 % |
| ss | 20, 136 | 0.949 mA | 0.708 µA | 0.53 /V | 0.0429 % | 0.056 % | 384.5 MHz | 1461.9 MHz | 65.1 % |
| ff | 11, 132 | 0.877 mA | 0.679 µA | 0.20 /V | 0.0565 % | 0.065 % | 471.3 MHz | 2076.2 MHz | 55.5 % |
| sf | 17, 144 | 0.916 mA | 0.675 µA | 0.32 /V | 0.0498 % | 0.059 % | 382.9 MHz | 1641.7 MHz | 64.1 % |
| fs | 13, 150 | 0.901 mA | 0.703 µA | 0.23 /V | 0.0528 % | 0.063 % | 455.3 MHz | 2021.1 MHz | 56.2 % |

   The bias bench settled in 141.6, 193.7, 150.3 and 125.4 ns at tt, ss, sf and fs (640 ns allowed), but at ff its en run ended with windows 1.63e-4 of f apart (1e-4 allowed), so bias_starts gave 0 there. The windows alternate between 1202.14 and 1202.34 MHz for the last 300 ns with no drift. The same deck run alone with an 8 ps time step instead of 12 ps settles in 93.6 ns with windows within 2.2e-5, but at 1187.85 MHz, 1.2 % below the bench's reading. This is the simulator's scatter at that frequency and step, not a start-up fault, but the row is not met, so the attempt was not committed.

The DAC of attempt 3, for a later attempt:

| Devices | Size (lvt sources L = 1 µm) |
|---|---|
| Unit source | 0.84/1 µm, bias diode MPD 369.6 µm and MP3 46.2 µm |
| Base | 330 units, 277.2 µm |
| Coarse bits 0 to 4 | 56, 112, 224, 448, 896 units; switches 1/4 of their source, L = 0.15 µm |
| Fine bits 0 to 7 | 1 to 128 units on pfine; switches 1/4 of their source, 0.42 µm at least |
| Replica | base and coarse sources at 1/14 of their width, switched by the coarse bits, into an nMOS diode 10/1 µm |
| Fine reference | nMOS mirror 10/1 µm into the pMOS diode pfine, 74.4/1 µm |

## Result

Not mended. Attempt 3 meets 0.04 to 0.06 % near 1.2 GHz at all five corners with dco_low, dco_high and dco_overlap met, and it fails only the bias bench's settling test at ff, by the simulator's scatter. The step at 800 MHz fell from 0.08 to 0.13 % to 0.056 to 0.065 %, because the fine range scales with the band's current. The remaining spread (0.043 to 0.057 %) is the ring's gain and the DAC's output conductance at ss, so a DAC whose fine LSB follows a fixed reference cannot reach the budget at every corner.

Attempt 3 would cost a replica and a fine reference, about 0.13 mA more supply current at tt (DCO bench 3.87 against 3.64 mW), a DAC of about the first one's gate area (sources twice as wide, coarse step 0.4 times), and more bands inside 800 to 1200 MHz (17 to 25 against 8 to 13 measured), so the dco bench would take about 90 against 65 CPU-seconds a corner. Its bow above the line between the band's ends is 0.11 to 0.29 % near 1.2 GHz (0.14 to 0.31 % before), so the loop presets would still need the probes. The fine reference has no filter capacitor, and its noise reaches the ring through the fine current (about a tenth of the DAC current at 1.2 GHz), so the model bench's jitter estimate would need a new run. The loop, model, quad and tdc benches were not run with it. The bias bench's settling test at ff must tolerate the simulator's scatter (or use a shorter step there) before this DAC can pass.
