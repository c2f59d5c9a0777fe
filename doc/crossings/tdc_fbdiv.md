# TDC, reference buffer and feedback divider across corners and crossings

The TDC is a two-rail inverter line. Rails a and b are identical chains of 8.0/4.0 µm inverters with weak 1.26/0.64 µm cross-coupled inverters at every stage. Rail a starts from the reference through a pass gate and rail b through an inverter of the same size, and three unsampled stages let the coupling pull the rails into step. Each of the 16 samplers is a StrongARM comparator on the two rails of one stage, clocked by the buffered stop edge, followed by an SR latch that holds the decision while the comparator resets. Every sampler therefore sees the same differential crossing whichever way its stage switches, and the code is a clean thermometer. The line has the 16 sampled stages that the specification fixes. The three alignment stages ahead of the first tap only add a fixed delay, and one unsampled stage at the end loads the last tap like the others.

The feedback divider is three div23 TSPC cells (spice/fbdiv.spice). The reference buffer drives the TDC start and the comparator clock through two inverters, and the logic clock through three.

## Benches

- `tdc` walks the stop edge across the window in 20 steps of 45 ps. The reference comes through 50 Ω, 1 ns edges and 2 pF of pad into refbuf, which is loaded by the TDC, the quadrature comparator's clock and a kit clock buffer. The stop comes from one div23 cell dividing by three, which has fb's output stage and load and falls about 7 ns after it rises, as fb does at M = 12. Each output drives a kit inverter and 5 fF of wire. The thresholds are interpolated from the rail crossings and the sampler clock edge, with one aperture fitted to all decisions, and the count of every cycle is checked against them.
- `fbdiv` clocks the divider from a 40 ps source through 2 kΩ, about the output buffer's tap inverter. The N = 24 case (M = 12 at 600 MHz) drives the whole TDC with the reference running and gives the fb delay, the reference delays and the refbuf power. M = 8, 10 and 12 at 600 and 750 MHz then run into a copy of the TDC's stop input. Every output period must be exactly M input periods.

A TDC read fault is a cycle in which any output is more than 10 % of vdd from a rail, or changes, within 0.5 ns of the logic clock edge. The logic clock is the inverted reference from refbuf, so it reads about 10 ns after the start edge.

## Results

Every figure below is from the schematic, simulated with `signoff sim` once at each corner of signoff/thiquad.toml and each crossing of benches/crossings.toml. The fb delay runs from the fbtap edge to the TDC's stop input. The reference delay runs from ref_in to the TDC start, and the logic clock delay from the falling ref_in to the rising logic clock.

| Corner | LSB (ps) | Zero (ps) | DNL (LSB) | Read faults | Periods right | fb delay (ps) | Ref delay (ps) | Logic clock delay (ps) | refbuf (µW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 31.07 | 152.4 | 0.019 | 0 | yes | 726.1 | 355.6 | 439.9 | 16.3 |
| ss | 39.02 | 182.7 | 0.031 | 0 | yes | 1014.0 | 462.8 | 499.5 | 15.0 |
| ff | 23.75 | 107.9 | 0.031 | 0 | yes | 556.2 | 265.2 | 383.5 | 17.7 |
| sf | 31.80 | 166.9 | 0.030 | 0 | yes | 694.7 | 300.3 | 489.8 | 16.0 |
| fs | 30.72 | 139.7 | 0.024 | 0 | yes | 787.4 | 415.9 | 399.5 | 16.5 |
| ss_cold | 38.37 | 183.7 | 0.039 | 0 | yes | 952.2 | 473.8 | 635.1 | 13.9 |
| ff_hot_low | 30.54 | 146.3 | 0.017 | 0 | yes | 670.0 | 320.6 | 353.1 | 16.3 |
| ss_passives_low | 39.02 | 182.7 | 0.031 | 0 | yes | 1014.0 | 462.8 | 499.5 | 15.0 |
| ff_passives_high | 23.75 | 107.9 | 0.031 | 0 | yes | 556.2 | 265.2 | 383.5 | 17.7 |

The LSB is at most 39.0 ps, against 45 ps, and the window is 16 LSB (380 ps at ff). The fb delay changes by less than 3 ps between M = 8, 10 and 12 at every corner. The passive crossings give the same figures as ss and ff, because these blocks contain no kit resistor or capacitor. One run at tt outside the benches, with the TDC on a supply of its own, gave 244 µW for the TDC at 50 MHz, inside the 1.5 mW that the budget gives fbdiv, the TDC, the detector, refbuf and the bias together. No bench prints it.

The ss and ss_passives_low runs each report two walk decisions that disagree with the common aperture. They lie within a few picoseconds of a threshold, so the thresholds at ss are good to that amount. The same corner run outside signoff, with the kit library called directly, reported none.

## What the crossings found

The first runs failed at two points, and both were mended in div23 (doc/failures/div23-keeper-ss-cold.md):

- At ss_cold a lone cell dividing by three stopped after two edges, because its output pull-up could not overcome the keeper.
- With a stronger pull-up and a weaker keeper, fbdiv divided by 8 at M = 12 at sf. Charge sharing into the first stage, over the 3.3 ns clock phase of the last cell, pulled the state over. The clocked pMOS now sits next to the first stage's output.

After the change, both benches were run again at all nine points. Nothing is left open at the crossings for these blocks.

## Not covered

- Mismatch was not run. The samplers rely on the two rails crossing at the same time and on equal comparators, so the mismatch run should include the TDC.
- fbtap comes from a source through 2 kΩ, not from the output buffer, which costs about 150 CPU-seconds a case at 600 MHz.
- The TDC bench stops the line with the last fbdiv cell alone. The whole divider drives the TDC in the fbdiv bench, which does not walk the stop edge.
- CPU time depends on the load of the machine. Under signoff the TDC runs took 76 to 127 CPU-seconds and the fbdiv runs 66 to 124. The fbdiv run at tt took 188 s while eight simulations shared the cores, and 81 s when it was run again.
