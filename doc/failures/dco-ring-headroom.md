# DCO ring too small for the DAC's headroom

The first ring (nMOS 6 µm, pMOS 12 µm, L = 0.3 µm) was characterised at tt with a current forced into vtop. It needed vtop = 2.0 V for 0.9 mA and about 2.2 V for 1.2 GHz, which is above the supply, so a pMOS DAC could never have reached the target.

The cause is the ring's own speed at L = 0.3 µm. A small ring reaches a given frequency only with a large overdrive, so vtop rises towards vdd long before the current does.

The ring was widened to nMOS 20 µm and pMOS 40 µm, folded four times to keep the drain junctions small. With the same forced current it runs at 1.32 GHz with vtop = 1.43 V (1.0 mA) and at 1.83 GHz with vtop = 1.63 V (2.0 mA), which leaves the DAC sources about 0.2 V. Its top speed is about 1.9 GHz at tt, set by the length, so the coarse bands compress near the top of the code range.
