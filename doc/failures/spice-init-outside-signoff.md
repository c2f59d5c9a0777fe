# Multi-finger devices wrong in decks run outside signoff

signoff starts every ngspice run with the kit's settings (`ngbehavior=hsa` among them) through its own start-up file. Decks that the benches ran by themselves outside signoff, such as `make divider-lr` and the designers' own decks, started without them. The kit's models then give a multi-finger device the wrong width a finger: a 7 um pfet drawn as four fingers carried 0.15 mA where the same device as one finger carried 1.06 mA (tt, gate at 0 V, 0.9 V on the drain). Under signoff the two agree within 5 %.

The earlier note on the skew adjuster's carry step, which found a 6 um pMOS in three fingers carrying a seventh of the current of one finger, saw the same effect. The output buffer's delay spread at sf was also hidden by it for a while, because the buffer's design decks ran without the settings.

Fix: `spicerun.environment()` gives every ngspice run of the benches signoff's start-up file when signoff runs the bench, and otherwise writes one with the kit's settings to `build/spiceinit`. `tests/test_spicerun.py` runs the four-finger case and fails if the two devices part by more than 15 %.
