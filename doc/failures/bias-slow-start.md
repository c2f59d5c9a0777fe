# Bias reference starting too slowly, and not at all at ss and ff

In the first whole transistor loop the DCO did not run during the pre-run. The bias had been enabled together with the ring, and pbias fell from vdd by only 0.2 V in 40 ns, so the DAC gave almost no current and vtop stayed near 0.75 V. The DCO bench had not shown it, because there the bias is enabled at the operating point and only the ring is switched on. The start-up pull-down (MNS) was 0.42/1.0 µm, and it has to slew the gates of every DAC source, about 18 pF, before the VGS/R loop takes over.

MNS was widened to 2/0.15 µm. At tt pbias now reaches 0.73 V in 40 ns and settles at its operating point (0.616 V) with a time constant of about 35 ns, and the loop bench starts the reference 350 ns after power-up for that reason.

At ss and ff the loop bench still finds no feedback edge, so this fix is incomplete. The start-up is released by node b, which sits near vdd in the running state and, with the reference off, floats at about 0.9 V at ff, which holds the kick off from the start. Sensing the resistor's node a instead kept the kick on for good, because a kick that pulls pbias down starves MN2 and the resistor never sees the current. A release on a sense copy of pbias (4/0.5 µm against a 0.42/8 µm load) did start the bias at tt, ss and ff in a bias-only run, within 0.3 mV of the operating point 390 ns after en. In the whole loop, though, the faster start put the divider into its resting state (see divider-stuck-at-start.md), so that change is held back until the divider is mended. The loop at ss and ff stays on the pending list.

The held-back change was later replaced. The bias was rebuilt around a core with its own headroom at ss and -40 C (see the notes on the bias core), with a start-up released by the core's own current, and the divider's common-mode state was removed by the divider's redesign. The bias start-up bench (rows `bias_starts` and `bias_settle`) now starts the bias from zero current with en and supply ramps at every corner.
