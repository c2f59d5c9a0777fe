# Loop presets fast by the fine DAC's bow

In the CI run of commit 10c7966 the ten-cycle transistor run at tt started 2.8 LSB late (4 were intended), crossed zero by the third cycle and ended at −188 ps, with the fine code's mean 0.68 below the preset. The logic slowed the DCO, as the early edges asked, so `transistor_correction_ok` was 0 and `lock_typical` was not met. The placement line of the same run read a feedback period of 19.971 ns before the loop had acted: the DCO on transistors ran about 0.15 % fast at the preset codes.

Cause: the presets came from the straight line between each band's ends (fine 0 and 255), and the fine DAC bows. The DCO bench's own probes near 1.2 GHz in the same run sat above that line by 0.24 % at tt (about five fine codes), 0.21 % at ss (about seven) and 0.15 % at ff (about two). The settling run did not show it, because its bench DCO is the same straight line.

Fix: the loop bench replaces the band that holds 1.2 GHz by the line through the DCO bench's probes there (fine − 16, fine and fine + 16, with their local step), for the presets, K, the settling run's bench DCO and the model that the agreement rows compare. Outside the probed span (N = 16 or 20 in `make loop`) the presets still come from the band ends, and the bow can leave them up to about 0.25 % fast. `tests/test_loop.py` holds the line and the presets that follow it.
