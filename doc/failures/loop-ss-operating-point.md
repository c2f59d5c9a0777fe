# Transistor loop deck without an operating point at ss

In the CI run of commit 10c7966 the ten-cycle transistor run at ss had used over 57 CPU-minutes when it was stopped, against 650 s at tt and 760 s at ff, and `make loop CORNER=ss` had used 80 CPU-minutes with no result. A copy of the ss deck run to 20 ns had not finished in 10 minutes. Its log showed why: with one ring node held at 0 V by the deck's `.ic`, dynamic and true gmin stepping and source stepping all failed at ss (a singular matrix at the output buffer's self-biased input node `xtop.xout.ai`), and ngspice fell back to its transient operating point, which ran on and on. At tt and ff true gmin stepping had found the point.

First fix, not enough: holding the ring node at the supply instead made that deck converge (commit 17609f4), but in the next CI run the ss deck, whose preset fine code had moved from 88 to 81 with the presets' own fix, failed the same way again. Dropping the ring's `.ic` failed too, and nodesets on the output buffer's self-biased nodes only moved the singular node to the splitter.

Cause: at ss (1.71 V, 105 °C, high passives) the output buffer's AC-coupled, self-biased input (a MIM capacitor from the divider and a high-value resistor to the inverter's output) floats while source stepping has the devices off, so the matrix goes singular, and gmin stepping alone does not reach the point.

Fix: the transistor deck sets `.options rshunt=1e12`, a 1 TΩ shunt from every node to ground, which draws at most 1.9 pA a node, far below the devices' leakage, and keeps the ring node held at the supply. In copies of the decks of that CI run the operating point then converged at tt, ss and ff, and at ss also with the preset fine code set to 84, 86, 88, 90 and 92. The feedback divider's input stays held low, and the divider has no `.ic`.

Second occurrence: with the divider's extracted netlist in the deck (commit 2ec77ad), the ss ten-cycle run of CI again sat in the transient operating point (over 40 CPU-minutes with no transient step), and so did `make loop CORNER=ss` (over 60). Copies of the same deck converged in seconds when run by hand, because they missed signoff's spice init: with `ngbehavior=hsa` set, dynamic and true gmin stepping and source stepping all failed at ss, and even the schematic divider needed true gmin stepping there. Nodesets on the divider's outputs and bias nodes did not help. The shunt is now 10 GΩ (at most 0.19 nA a node); with signoff's init the operating point then converged by dynamic gmin stepping at tt, ss and ff, for the whole deck at ss, and at ss with the preset fine code set to 73, 77, 85, 89 and 93.

Shunt removed: the first output buffer's AC-coupled input on i alone was the node that floated. With the differential buffer, whose four inputs are each biased through 130 kOhm from their own inverter, and the adjuster's new coupled stages, copies of the transistor deck without any shunt, run under signoff's start-up settings (`ngbehavior=hsa`) with the divider's extracted netlist, found their operating point at ss by dynamic gmin stepping at preset fine codes 73, 77, 81, 85, 89 and 93 (coarse 9), and at tt (coarse 6, fine 140, 152 and 165) and ff (coarse 4, fine 160, 174 and 190) by true gmin stepping after dynamic gmin stepping failed. The ss header was signoff's tt header with the ss, high-passive files in its place. The deck no longer sets `rshunt`. The ring node and the feedback divider's input stay held as before.

Shunt back: in the CI run of commit ea61493, the first without the shunt, the ten-cycle transistor run at ss had not ended after 47 CPU-minutes and was stopped; at tt and ff it took 10 and 12 minutes of wall time. A copy of the same ss deck with `.options rshunt=1e10` added, run under the same start-up settings, found its operating point by dynamic gmin stepping and ran all ten cycles in 7.4 minutes. Where the run without the shunt spent its time was not traced: ngspice writes nothing until the run ends. The deck sets the 10 GΩ shunt again, at every corner, and the ring node and the feedback divider's input stay held.
