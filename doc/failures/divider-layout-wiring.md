# Divider layout too slow from its output wiring

The first drawing of the divider put the two latches side by side with the bias devices between them, and ran every source, drain and gate out to three channels of met2 tracks (sources and drains between the rows, nMOS gates below, pMOS gates above). It passed DRC and LVS, but Magic extracted 26 to 28 fF of wiring on each output against the 2 fF a node that the schematic had estimated, 6.6 fF of it to the opposite output on neighbouring tracks. Each latch's outputs drive the other latch's input pair, so those tracks crossed the whole block (46 um in the lower channel alone). On the extracted netlist the highest locked input fell to 1.1 GHz at ss, 1.43 GHz at fs and 1.48 GHz at tt (at least 1.5 GHz), and the symmetric start failed at tt, ss and fs (divider bench, `signoff run signoff/divider.toml`).

The second drawing, the one in `layout/divider.tcl`, keeps one finger a device and puts the two latches back to back at the centre line, the bias devices and clamps at the outer ends, and one gate channel between the rows. Sources and drains are strapped by met2 tracks laid over the rows, so no strap leaves its row, and the four cross links between the latches span at most four slots. Each output now carries 11.6 to 12.8 fF of wiring, 1.4 to 1.6 fF of it to its neighbour output, and the extracted divider locks up to 1.9 GHz at ss, 2.5 to 3 GHz at the other corners, and starts from its symmetric point at all five.
