# Buffer rise and fall delays at sf

The differential buffer met `outbuf_delays` at every corner, but with little margin at sf: 13.25 ps with a weak coupler after the second stage (1.5 and 4 um), and 12.1 ps at commit b5e251b with a stronger one (2.5 and 8 um) and the driver's nMOS at 28 um (`signoff sim signoff/thiquad.toml quad --corner sf`, extracted divider, schematic buffer). tt, ss, ff and fs read 1.6 to 6.9 ps.

Probes of the buffer's inner nodes in the same chain deck gave two causes:

- The weak coupler left about a third of the first stages' skew (20 of 61 ps at sf), and the pin's balance at tt rested on the driver's own rise and fall difference cancelling it. The stronger coupler leaves a fifth or less.
- The driver's own rise delay less its fall delay follows the corner's p/n ratio, from -6 ps at fs to +17 ps at sf with the 9 and 26 um pre-driver. The pre-driver, which is not coupled, moves the other way, but its delay was too short to offset much.

The design decks used at first also misled the sizing. They ran ngspice without signoff's spice init (`ngbehavior=hsa`, `ng_nomodcheck`), and in that mode the kit's models give some multi-finger devices a small fraction of their current (pfet_01v8 with W = 7, nf = 4 carried 24 against 195 uA/um at tt) and stop others with a model check. Those decks showed 5 to 7 ps at sf for the same buffer. Every deck for the buffer now runs with the same init as signoff.

The pre-driver was made smaller (6 and 17 um, fanout about 4.5), so its opposite sensitivity offsets part of the driver's, and the driver's nMOS set to 30 um to center the spread. In the chain deck after settling this gives -3.3 to +6.7 ps over the five corners, against -6.4 to +10.4 ps before. The figures of the quad bench are in the outbuf section of the quad crossings note.
