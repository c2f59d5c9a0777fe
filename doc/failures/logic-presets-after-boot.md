# Presets applied only at the first reference edge

The d_cosim wrapper writes the preset registers on its own boot clock before the reference starts. It stopped that clock right after the CTRL write, one edge before the state machine could enter TRACK. The codes therefore stayed at the RESET values (coarse 16, fine 128) until the first reference edge, and the DCO ran about 30 % fast through the whole pre-run. Bring-up runs with the DCO bench model had not shown it, because their presets were the RESET values.

The boot clock now runs until the state reads TRACK, so the preset codes are on the DCO from about 12 ns after reset, and the first reference edge is the first one that the loop acts on.
