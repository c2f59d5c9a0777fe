# TDC and fbdiv benches over their CPU budget

The first rework of the TDC bench ran a coarse walk with the whole feedback divider and then a fine walk of 84 cycles. It took 474 CPU-seconds at tt, and 272 s after the divider was replaced by its last cell. Every time point evaluates all of the roughly 560 transistors, and each reference cycle needs about 450 points, so the cost is set by the number of cycles. Resolving the thresholds to a few picoseconds by walking the stop edge alone would need more than 100 cycles.

The bench now walks the stop edge once, in 45 ps steps over 20 cycles, and reads the analog waveforms as well as the codes. In every cycle it takes the time from the sampler clock edge to the crossing of each sampler's two rails. The decisions of all samplers give one aperture, and each threshold is interpolated where its margin meets that aperture. The count read in every cycle is then checked against these thresholds. Under signoff the nine corner and crossing runs took 76 to 127 CPU-seconds. The same work took up to twice as long while eight simulations shared the machine, so the margin to the 3-minute budget is smaller than these figures suggest.

The fbdiv bench first drove fbtap from the output buffer with its spine. I and Q keep the buffer's stages switching all the time, so the time step stayed near 10 ps and one case cost about 150 CPU-seconds. fbtap now comes from a 40 ps source through 2 kΩ, about the tap inverter. Only the N = 24 case loads fb with the whole TDC. The other five cases load it with a copy of the TDC's stop input, and the M = 12 delay from both differs by at most 0.24 ps at every corner and crossing.
