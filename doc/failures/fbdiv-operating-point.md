# fbdiv operating point fails with m[2] high

The fbdiv bench stopped with "Transient op failed, timestep too small" at M = 12 (m[2] high), at 600 and 750 MHz, after the M = 8 and 10 cases had run. Neither gmin nor source stepping found a DC solution for the three TSPC cells with the ÷3 path enabled in the last cell.

The bench now finds the operating point with m = 000 and raises the modulus bits between 0.3 and 0.5 ns, before the first fbtap edge at 1 ns. In the loop the modulus is written by the logic long before the divider matters, so this changes nothing that the bench measures. The first two output periods of every case are left out anyway.

A second failure with the same message came from ngspice's default maximum step. With `tran 2p 60n` and no maximum, a lone fbdiv at 600 MHz stopped at 16 ns. Every fbdiv and TDC run now gives an explicit maximum step (0.2 or 0.5 ns).
