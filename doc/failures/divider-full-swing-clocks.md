# AC-coupled divider failing with rail-to-rail clocks

The first AC-coupled divider met every 0.6 Vpp case, but it stopped dividing at 1.2 and 1.5 GHz when it was driven with rail-to-rail square clocks, which is what the skew adjuster gives it in the analog top. At tt both I outputs were pulled low during sensing and the divider fell into a common-mode state. A later variant with a larger load coupling capacitor failed the opposite way at ss: the loads won, and the outputs only moved in common mode, which the AC-coupled output buffer turned into edges at the input rate.

The cause is the flat top of a square clock. It holds the coupled tail gate about 0.8 V and the load gates about 0.5 V from their bias for half a period, so both devices are in strong inversion, and their ratio then follows the n/p strength of the corner instead of the bias mirrors.

Mirrored current limiters were tried in series with the tails and loads. They fixed the full-swing case, but their drop at idle changed the held load-to-tail ratio and the 0.6 Vpp cases failed at ss, fs and -40 C, so they were removed. The fix kept is a diode-connected clamp on each coupled gate, one threshold above bn for the tails and one threshold below bp for the loads, so a large clock cannot push either device far beyond its small-signal swing. A 0.3 Vpp clock stays well inside the clamps. The load coupling capacitor was set to about 42 fF and the XCPP widened, which holds the common mode up while the tail senses. With 3 um the divider still fell into the common-mode state at ss, 1.71 V and -40 C when the clock edges were 30 ps (the skew adjuster's own edge) at 0.6 and 0.8 GHz, and 5 um clears that case. The divider bench now checks rail-to-rail square clocks with 30 ps edges as a row of its own (divider_full_swing) and reads the divider's power there.
