# Simulation stopped by an nMOS with 3.36 um fingers at ff

The first schematic of the 8-bit adjuster drew its bit 6 code inverter as a 6.72 um nMOS of two fingers. Every ngspice run at ff then stopped in BSIM4 parameter checking with "Fatal: Pclm = -0.132678 is not positive" for that device (model bin 16 of nfet_01v8), while tt, ss, sf, fs and the crossings ran.

The kit's ff parameters give a negative Pclm for a 3.36 um by 0.15 um nMOS finger. The code inverters are now single fingers (up to 13.44 um), which run at every corner. A pMOS of three 2 um fingers has a similar trap (about a seventh of the current of one 6 um finger), so finger widths of 2 and 3.36 um are avoided in this cell.
