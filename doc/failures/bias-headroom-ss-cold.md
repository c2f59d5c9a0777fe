# Bias core out of headroom at ss and -40 C

The first bias passed the reference current through MN2 straight into the DAC's diode, so MN2's drain sat at pbias and its source at VGS of MN1. With the regular pfet_01v8 sources of the DAC, the diode needs VSG = 1.20 V at the DAC's current density at ss and -40 C, which leaves pbias at 0.51 V at 1.71 V, while VGS of MN1 is about 0.69 V there. MN2 then has no drain-source voltage at all and the core cannot reach its current.

The first fix moved the reference into a separate core and mirrored it into the diode through an nMOS sink, which fixed the headroom but multiplied the core's noise (see bias-mirror-noise.md). The fix that stayed is the lvt pMOS (pfet_01v8_lvt) for the DAC sources and the diode, both L = 1 um. The diode then needs 0.87 V at ss and -40 C, pbias sits at 0.85 V and MN2 (lvt, 80/1 um) keeps 0.14 V of VDS there, against 0.34 to 0.45 V at the other corners. That is still the tightest point of the bias, and MP3 has 0.21 V there. The core is otherwise the first one: I = VGS(MN1)/R1 flows through the DAC's own diode.
