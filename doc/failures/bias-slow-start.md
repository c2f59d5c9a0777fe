# Bias reference starting too slowly, and not at all at ff

In the first whole transistor loop the DCO did not run during the pre-run. The bias had been enabled together with the ring, and pbias fell from vdd by only 0.2 V in 40 ns, so the DAC gave almost no current and vtop stayed near 0.75 V. The DCO bench had not shown it, because there the bias is enabled at the operating point and only the ring is switched on. The start-up pull-down (MNS) was 0.42/1.0 µm, and it has to slew the gates of every DAC source, about 18 pF, before the VGS/R loop takes over.

Widening MNS to 2/0.15 µm mended tt, but at ss and ff the loop bench still found no feedback edge. The start-up was released by node b, which sits near vdd in the running state and, with the reference off, floats at about 0.9 V at ff. That holds the kick off from the start. Sensing the resistor's node a instead did not work either: a kick that pulls pbias down starves MN2, so the resistor never sees the current and the kick stays on.

The start-up now releases on a sense copy of pbias (MPS, 4/0.5 µm, against a weak 0.42/8 µm load), which conducts once pbias falls below about 1 V. In a bias-only run with en stepped at 1 ns, pbias is within 5 mV of its operating point 190 ns later and within 0.3 mV at 390 ns at tt, ss and ff, and the operating point is the one the DC solution gives (0.616 V at tt). The loop bench starts the reference 500 ns after power-up for that reason.
