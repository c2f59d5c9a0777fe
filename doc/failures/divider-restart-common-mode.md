# Divider resting in its common-mode state after a restart

The extracted divider can still rest in a state where it does not divide while its clocks run. Two cases show it, and both are now rows that stay open until the divider is mended.

- After en is cycled with the supply up at ss, 1.71 V, -40 C with high passives, the ring restarts at 1.43 GHz but out_i and out_q stay at their rails. The bypass codes (coarse 9 and 8, 1178 and 1122 MHz) and the band search's coarse 0 (437 MHz) do not bring the division back; coarse 4 (830 MHz) does (restart bench, `signoff sim signoff/thiquad.toml restart --corner ss --at temp=-40`, commit 5fd5bb7, 454 CPU-s; row `restart_inband_divides`).
- At ff, 1.89 V, 105 C with low passives the symmetric start divides only from 0.6625 GHz up (divider bench at that corner, same commit; row `divider_low_hot`).

## Cause

The two latches form a loop with two inversions in common mode. In the restart run the I outputs sit low (0.55 to 0.82 V) and the Q outputs high (1.62 to 1.69 V) at the RESET, bypass and coarse 0 codes after the restart, while the clocks at the divider swing 0.40 to 1.14 V (coarse 16) and 0.33 to 1.24 V (coarse 9). With Q and Qb high, the I latch's tail pulls both I outputs down during its sensing phase harder than its loads pull them up. With I and Ib that low, the Q latch's input pair barely conducts, and its loads hold both Q outputs high. The restart's large, slower clocks put the divider there, and the in-band clocks do not take it out.

The hot case is the symmetric orbit, all four outputs at 1.45 to 1.59 V. In the exploratory runs below, a small differential kick decays by 0.8 a cycle at 0.6 GHz, where it grows by 1.17 a cycle at 0.65 GHz. The divider is bistable there: started divided, it keeps dividing down to 0.45 GHz. The tail idles at 27.9 uA at this corner against 13.3 uA at ss and 105 C. The reference current is 22.1 against 13.4 uA (the xhigh_po corner alone is 1.35 times, the supply 1.22 times), and the short tail mirror adds 1.26 times because the tail's drain sits 0.24 V above the diode's. With the outputs that close to vdd the loads are at their knee, the XCPP is off, and the tail's injection at that current density is weak.

## Attempts

The figures below come from exploratory runs outside sign-off: edited copies of the extracted netlist of commit 5fd5bb7 in the divider bench's decks and lock rule, with the kit's corner files at each condition, and for the restart case the chain's clocks of the restart run replayed into the divider through its bench. None of them is built into the divider.

1. XCPP widened from 5 to 7 um (also 8, 10 and 12 um). From 7 um up the divider leaves the restart state at 1.18 and 1.44 GHz from either trapped start, and with the load coupling capacitor at 4 by 4 um it starts at ff, 1.89 V, 105 C from 0.57 GHz. But the ss, 105 C upper edge falls from 1.5875 to about 1.51 GHz (0.35 against 0.40 V of swing at 1.5 GHz, below what outbuf restores), and at ss with -40 C or with low passives at 105 C the output periods beat by up to 5.1 % at 0.6 to 0.85 GHz (16 % with the smaller load coupling), against 0.5 % with 5 um.
2. More clock injection with the XCPP at 5 um: tail coupling capacitor 8 or 9 um square, load coupling capacitor 3.6 to 4 um, tail and its diode 6 um. The hot start moves down to 0.55 to 0.6 GHz and the ss upper edge to 1.55 GHz, but the periods beat by 11 to 16 % at ss, -40 C and 0.6 GHz, and with the larger tail coupling the restart state stays.
3. The tail mirror at 0.2 to 0.3 um length, so that its current does not rise with its drain voltage: the hot tail current falls to 23.3 uA and the hot start reaches 0.425 GHz, but the slower tail node rings, the periods beat at tt and sf at 0.8 to 1.5 GHz, and at ss, -40 C the divider does not lock at 1.0 GHz.
4. A self-biased reference, an nMOS gate voltage across a poly resistor with a low-threshold pMOS mirror for headroom at 1.71 V and -40 C, in place of the resistor from vdd. Its current still spreads 1.36 times between ff, 1.89 V, 105 C and ss, 105 C, because both corners are hot and the resistor's corner dominates, and the tail mirror's 1.33 times at the hot corner stays. It was not carried further.

Also tried and dropped: a diode clamp of the tail gate to ground (the tail's idle current halves), low-threshold and wider tail-gate clamps (no change with the chain's clocks, which stay inside the clamp), diode-connected pMOS and nMOS-follower floors on the outputs and series pMOS pairs that conduct only with both outputs low (too weak against the tail, or they cut the swing), current limiters under the tails and over the loads (the latch slows or the loads win), a common-mode sense on the load gates (the divider free-runs with its clocks held) and narrower loads (beating at tt).

An ideal 18 uA reference in place of the resistor, as a bound only, shows what the bias is worth: with the 5 um XCPP the hot start reaches 0.6 GHz, ss reaches 1.6 GHz, and the periods beat by at most 0.5 %, but the restart state stays. With the 7 um XCPP and that reference the restart state is left, and the beating is still 4.7 % at ss, 105 C with low passives and 0.7 GHz.

## What a fix needs

A divider bias that spreads no more than about 1.3 times between ff, 1.89 V, 105 C and ss, 105 C, which no resistor-referenced current of this kit gives alone, and a latch whose common-mode state is unstable under large clocks without the extra regeneration that makes its periods beat at slow corners and low input rates. Both cases, the two divider crossings that miss (the divider crossing notes) and this note stay open in `signoff/pending`.
