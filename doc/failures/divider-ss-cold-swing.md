# Divider upper edge below 1.5 GHz at ss and -40 C

At the ss, 1.71 V, -40 C crossing the new divider's upper lock edge was 1.4625 GHz. The divider itself still divided at 1.5 and 1.6 GHz, but its single-ended swing there was about 0.3 Vpp (0.84 to 1.14 V at 1.5 GHz), and outbuf's first stage at -40 C did not restore that to rail-to-rail edges. A separate run of the buffer alone at that crossing needed more than 0.3 Vpp at 750 MHz.

The reference current was the cause. It is set by vdd less the bias diode's gate voltage across Rref, so it is lowest at low supply and low temperature (about 5 uA of idle tail current against 9 uA at tt with the first Rref). Rref was shortened from 16 um to 9 um (about 120 to 66 kOhm at tt), which raises the reference current and every latch current with it. The upper edge at that crossing is now 1.6625 GHz, with the XCPP at its final 5 um.
