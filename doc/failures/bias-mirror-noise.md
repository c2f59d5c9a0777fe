# Mirrored bias core raised the DCO's noise five times

To get headroom at ss and -40 C a VGS/R core was tried at about 27 uA whose node a drove an nMOS sink (8 times MN1) into a 330-unit diode of the DAC's own device. Start-up and settling were fine at every corner, but .noise of the DAC output current (code 7, fine 126, tt) showed the bias at about 5 times the first design's noise in amplitude. The sink copies VGS(MN1) with its full gm/I, so MN1's gate noise and the current noise of the core's pMOS mirror reach the ring multiplied by the sink ratio, and the pbias pole at about 12 MHz no longer filters them.

The separate core was dropped. The reference current now flows through the DAC's diode itself, so the core's devices enter only as their noise over VGS (a suppression of about 12 for MN1 and the copy into it), and the diode is the main source. Its current was then raised to 320 uA, which halves its relative noise and brings the pbias time constant to about 5 ns. With the bias and DAC devices only, at tt and about 1.2 GHz, free-running and integrated from 1 to 25 MHz, the first design gives 10.5 ps and the present one 5.1 ps; at 1 MHz the diode is about half of the bias's noise and MN1 about a third. A filter on pbias was not used, because it lengthens the DCO's response to every code change (the DAC's gate-drain charge settles with the filter's time constant).
