# Divider resting in its common-mode state after a fast clock start

With the faster bias start-up tried for ss and ff, the ring came up within about 10 ns of en while pbias was still falling, and the divider stopped dividing at tt. ck toggled 131 times in 150 ns, while I and Q did not toggle. The divider had been preset to a divided state and stayed there only while the clocks built up slowly.

This is the state that the symmetric-start note describes, and the clocks alone do not leave it. With Q and Qb both low, the I latch's input pair is off, so its loads pull I and Ib high during sensing. With I and Ib both high, the Q latch's tail pulls both Q outputs low. The cross-coupled pMOS pair cannot break the tie, because in NSOM its gain is below one.

The fix is open. The common-mode state has to be made unstable inside the divider (for example a small built-in asymmetry, or an input pair that still steers with both inputs low), and the divider bench gets a start from that state as a case. Until then the faster bias start-up is held back, and the loop bench relies on the preset divider state and the slower start at tt.
