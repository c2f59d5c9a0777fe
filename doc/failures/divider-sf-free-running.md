# Divider free-running at the sf corner

The first signoff run of the divider bench counted 72 output edges at sf with both clock inputs held at the common mode, so the divider self-oscillates there. At the same corner the highest locked input at 0.6 Vpp was 1.3 GHz, and at ff the lowest was 0.8 GHz. At tt, ss and fs it was quiet.

At sf the pMOS are fast and the nMOS slow, so the cross-coupled pair's gain against the output resistance (gm5·RO) is at its highest. The tail that was narrowed to stop free-running at tt is not enough there. The fix is not made yet: the XCPP needs a lower gm5·RO at sf, for example a longer device, while keeping the 1.5 GHz sensitivity, and the three divider rows stay on the pending list until it is.
