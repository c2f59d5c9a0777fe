# Skew adjuster step at the carry into code 64

The first skew adjuster loaded ck and ckb with binary-weighted MOS capacitors whose source and drain were held by minimum code inverters. Its step was about 0.4 ps, but going from code 63 to 64 moved the ck-to-ckb spacing by 8.8 ps, about 20 steps, while 64 to 65 moved it by almost nothing.

Two things caused it. The large units' channel charge flowed through a 0.42 um code inverter, so part of the MSB's load was hidden behind that resistance. The kit models also give a device built from several 0.42 um fingers less charge per finger than a single finger of the same width, so the units were not in proportion.

The code inverters and the buffer for the ckb side are now scaled with their bit, and each unit is a single-finger 0.42 um device at a length where the charge below mid-swing is nearly the same per micron at every width. The carry step at tt is now within about two steps of the average. A later comparison of the multi-finger devices of these cells with single fingers of the same width at tt, ss and ff showed that a 6 um pMOS drawn as three 2 um fingers carries about a seventh of the current of the same device drawn as one finger, which had made the adjuster's output stage far too weak.
