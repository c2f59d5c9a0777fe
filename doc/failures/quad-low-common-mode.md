# Detector outputs settling well below mid-supply

In the first quad_det the stacked pMOS of the XOR and XNOR gates were twice the width of their stacked nMOS. On the output buffers and spine at tt, with I and Q exactly 90° apart at 600 MHz, x and xb both settled at 0.787 V instead of near 0.9 V. Their difference was still close to zero, but the comparator common mode sat 113 mV low.

The two-high pMOS stacks pulled up more slowly than the nMOS stacks pulled down, so every high pulse of the 1.2 GHz XOR output lost about 50 ps. That is about 6 % of the duty cycle and shows up directly in the filtered average.

The pMOS was widened to three times the nMOS (2.0 µm against 0.65 µm). In the same run x and xb now settle at 0.883 V.
