# Output duty lost at the buffer's first trip point

With the first outbuf (plain inverter chains, p/n about 2), the duty cycle at out_i was 56.6 % at tt with a 600 MHz input whose duty at its mid-swing was exactly 50 %, and 56.8 % in the chain with the divider. The earlier full-swing run had shown 53.6 % at the spine's far end.

Most of it came from the first stage. The divider's latches are ratioed, so their outputs swing from about 0.33 V to 1.86 V, and their mid-swing is near 1.1 V. The first inverter switched near 0.8 V, where the divider output is high for about 54 % of the period. Each of the next three stages, with their pMOS at twice the nMOS width, then added about 1 % because their rising edges were slower than their falling ones.

The first stage is now AC coupled (about 70 fF of MIM) and biased at its own trip point by a 50 kOhm poly resistor, so it switches at the mean of the divider output whatever the divider's levels are. The p/n ratios of the later stages were raised to about 2.9 and 2.3 in the last stage for equal rise and fall delays into the spine. In the same test the duty at out_i is 49.9 to 50.6 % over the five corners, 49.2 % at ss and -40 C, and 51.45 % at ff, 1.71 V and 105 C, and it moves by less than 0.2 % for input edges of 80 to 300 ps or a low level of 0.5 V.

With the reworked divider in the quad bench the divider's own outputs have a duty of 53.8 % at tt and 55.0 % at ss at their mid-swing, and its rising edges are slower than its falling ones. The coupled first stage takes 2 to 3.5 % off that, and out_i reads 52.07 % at tt, 51.65 % at ss, 52.71 % at sf, 51.98 % at ff and 51.73 % at fs, so the duty row is missed by up to 0.7 % at tt and sf. For the same reason the buffer's rise and fall delays, taken from the coupled node, differ by 7 to 47 ps with the divider's edges, where they differed by at most 10 ps with symmetric edges. Neither is mended yet. A duty-cycle loop around the buffer (the pin's mean against a mid-supply reference, fed back to the first stage's bias) would hold 50 % whatever the divider gives, and the divider's own duty could also move towards 50 %.

Both misses were mended by a differential buffer. All four divider outputs now drive identical AC-coupled, self-biased first stages, and the I and IB chains (and Q and QB) are coupled after the second stage, so each pin switches at the crossing of i and ib, whose duty is 49.95 to 50.08 % at every corner. The delays are now measured from that crossing. The figures are in the outbuf section of the quad crossings note, and the steps on the way are in the other outbuf failure notes.
