# Divider failing at the ends of the 8-bit adjuster's range

The first 8-bit adjuster kept the 7-bit output stage, two inverters that drive the divider rail to rail with edges of about 30 ps. With the extracted divider it divided at tt, ss and ff while the code stepped from 128 to 0, to 255 and back, but at ss, 1.71 V, -40 C with high passives (ss_cold) it slipped output periods at code 0 and did not divide from its preset state at code 128. With the divider's schematic, which carries none of its wiring, it fell at tt, sf and ss_cold into the mode where I follows the clock (output periods of one input period) as soon as the code reached 0, and stayed there.

These runs used design decks of the quad chain (DCO, splitter, adjuster, divider, outbuf and the spine load) in build/, with the code held for 12 output periods at each step of 128, 0, 255, 128, 255, 0, 128, 0, 255, 128, and every output period checked.

## Causes

- The divider alone, clocked by trapezoids through 50 ohm at 1.2 GHz, divides at ss_cold with up to 90 ps between the ck and ckb edges and any edge time from 30 to 400 ps. At 100 to 110 ps it needs edges of 200 ps or more. At tt it divides up to 120 ps, and at ff 120 ps needs 300 ps edges.
- At ss and -40 C the splitter cannot move the full load within half a period. ck swung only 1.2 to 1.5 V of 1.71 V, and the output stage, whose threshold is fixed, turned that into ckt and ckbt duties of 28 to 42 %.
- A code step switched the large loads within one clock period. When a load turns on while ck is high, its channel charge is taken from ck, so the spacing in the transition period overshot the new value by 65 to 150 ps.

## Attempts

| Output stage | Result |
|---|---|
| weaker output inverter (2/1 um, 1.5/0.6 um) | edges of 160 to 270 ps at tt; fixed the schematic at tt but still slipped at ss_cold, and at 1 um the extracted divider's input was no longer crossed at ss_cold |
| 6/3 um inverter and a 2 kohm output resistor | extracted divider divided at every corner and crossing in a static check, but slipped after code steps at ss_cold, and the duty distortion stayed |
| the same with 3 kohm and 7 kohm | 7 kohm: slips at ss, and the measured range fell to 48 ps at ff |
| self-biased first stage (AC-coupled, switching at the mean of ck) | duties of 46 to 50 % at every corner, but slips after the 0 to 255 step at ss and ss_cold |
| code steps slowed by 100 kohm ahead of each code inverter | no kick in the transition period, but a 30 to 40 ps overshoot while the self-biased stages re-centre; one slip at ss_cold |
| complementary pMOS loads beside the nMOS ones | the splitter could no longer swing ck at tt and ss |
| a poly resistor between an own buffer and the loaded node | the range fell at ss and rose at ff, so the spread reversed, and the fixed threshold gave a 52 to 56 % spacing at code 128 |

## Fix

The adjuster kept is the following:

- Each side's first stage is AC-coupled through a 5 by 5 um MIM capacitor and biased at its own threshold through about 66 kohm, so it switches at the mean of a clock whose swing the loads shrink.
- Each code inverter and each ckb-side buffer takes its input through about 200 kohm. A change of the large bits then spreads over a few nanoseconds, and the spacing moves from its old value to its new one with at most 20 to 40 ps of overshoot at ss_cold.
- The divider clock driver (6/3 um) feeds the divider through about 3 kohm with a 25 fF MIM capacitor, so its edges are slow and sine-like and depend little on the divider's own input capacitance.

With it the extracted divider divides through the step sequence above at all five corners and the four crossings, and through two more sequences with other step phases at tt, ss, ff and ss_cold, and the divider's schematic divides at tt, ss, sf, fs and ss_cold. The schematic still lost 3 periods of Q at ff. The crossings configuration now simulates the extracted divider, as the sign-off configuration does.
