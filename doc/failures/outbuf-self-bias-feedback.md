# Divider upset by the differential buffer's input network

The first differential outbuf put the coupled first stage of the single-ended buffer (about 70 fF of MIM and a self-bias resistor of xhigh_po, L = 9 um) on all four divider outputs. With it the divider bench stopped at tt: `signoff sim signoff/thiquad.toml divider --corner tt` failed with "the divider does not lock at 1.0 GHz". The divider's differential output there had periods of 0.8 to 2.6 ns against 2.0 ns, and the same deck with the single-ended buffer locked. The lock rule alone with the extracted divider failed at 0.4 to 1.0 GHz and passed at 1.2 GHz.

The resistor is about 66 kOhm at tt (the comment beside it said 50 kOhm). It ties the first stage's rail-to-rail output to its input, so it feeds up to about 14 uA of an inverted copy of the divider output back through the coupling capacitor. That is close to the latch's own reference current of about 16 uA. Before, only i and q carried it. The lock rule passed at 0.6 to 1.0 GHz with 130 kOhm or more, and failed with 66 kOhm whatever the capacitor.

The second version used 34 fF and 200 kOhm. It met every 0.6 Vpp case, but `signoff sim signoff/thiquad.toml divider --corner fs` at commit b5e251b missed `divider_full_swing`: with rail-to-rail clocks at 0.6 GHz the divider stayed in its common-mode state (i and ib both between 1.17 and 1.52 V). The single-ended buffer had passed that case, with its heavier feedback on i and q and a plain inverter on ib and qb. In the lock rule at fs, 0.6 and 0.8 GHz, the trap got worse with a larger capacitor (44 and 70 fF failed) and with a larger resistor, and 20 fF with 130 kOhm cleared it while keeping the 0.6 Vpp cases at tt and the 1.5 and 1.6 GHz cases at ss.

The first stage now has 20 fF (3 by 3 um) and 130 kOhm (L = 18 um), a bias time constant of about 3 ns. The divider bench results with this buffer are in the outbuf section of the quad crossings note.
