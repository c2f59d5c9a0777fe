# Divider free-running with the clocks at mid-supply

The first divider had a 2 µm injection tail in each latch. With ck and ckb both held at vdd/2, the two latches ran as a two-stage ring, and the divider bench counted 112 output edges in 40 ns at tt. The held clocks leave every tail and load half on, so the ring's loop gain was above one.

The tail was narrowed to 1 µm, the width of the input pair. At tt the held-clock run then gives no edges, and the 0.6 Vpp lock range is 0.5 to 1.6 GHz. A 0.8 µm tail was also free of edges but did not lock at 1.2 GHz, and at ss it locked only from 1.0 GHz.
