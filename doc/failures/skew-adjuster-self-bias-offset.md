# Code 128 early after the self-biased input stages

With equal self-biased first stages on both sides, ckbt rose 46.5 to 48 % of a period after ckt at code 128, against 48.3 to 51.4 % for ck and ckb at the splitter (17 to 29 ps early, tt, ss, ss_cold and ff, design decks in build/). The ends of the range were then about 100 ps from an even spacing at ss on one side and 45 ps on the other, and the divider's margin at ss_cold was spent on the long side.

The cause is the splitter's ckb, which is high for about 46 % of the period against 50 % for ck. A fixed-threshold stage passes that through as duty, but a self-biased stage switches at the mean of its input and so keeps the centre of each pulse. Its rising edge then moves by half the duty difference.

A fixed extra load on ckb did not help: with the stages switching at the mean, a heavier ckb mostly lowers its swing and barely moves its crossing, and the range fell by a sixth. The fix kept makes the ckb side's first stage a sixth weaker (1.18/0.59 um against 1.4/0.7 um). Code 128 now sits at 48.7 to 49.6 % at every corner and crossing, and the ends lie about equally far from an even spacing.
