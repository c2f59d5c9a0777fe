# Divider and the adjuster's full-swing clocks

In the quad bench the divider is clocked by the skew adjuster's output inverters, which swing rail to rail with edges of about 30 ps at 1.2 GHz. The first divider schematic did not divide these clocks: I toggled at the clock rate instead of half of it and Q stopped for long stretches, at tt and from a preset divided state. It divided when clocked through kit inverters from pulses whose edges took a fifth of the period, and failed when they took a tenth. Its own bench drove it with 0.6 Vpp sine waves, which do not show this case.

The reworked divider clamps its tail gates, and with it the quad bench runs at all five corners at the neutral code and at the codes that the trim searches visit. Two cases remain:

- At the ends of the trim range (codes 0 and 127, about 55 ps of skew between ckt and ckbt at tt) it stops dividing and falls into a mode where I follows the clock, and it does not leave that mode by itself. Codes 32 and 96 divide. The bench therefore takes the adjuster's range from the clock spacing alone and only measures quadrature where the divider divides.
- At ss and -40 C it slipped one output edge at the neutral code, 30 ns after the start.

Both belong to the divider. A search that reached an end of the range would stop the divider, so the usable trim range is narrower than the adjuster's.

The 8-bit adjuster now drives the divider with slow edges from an output resistor, and the divider divides at both ends of its range and after the code returns from them (see the note on the divider failing at the ends of the 8-bit adjuster's range).
