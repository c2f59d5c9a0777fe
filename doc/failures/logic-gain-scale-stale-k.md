# Loop coefficients divided by the previous K

The register testbench wrote GAIN = 0 after GAIN = 0xA5 and waited 30 cycles, but kp read 11121, which is 28 × 65536 / 165. The coefficients had been scaled by the K written before.

The divider was started by the GAIN write strobe itself, so it latched K on the same clock edge that loaded the register and took the old value. A COEF write had the same fault for alpha and beta.

The start is now registered, so the division begins one cycle after a GAIN or COEF write (or TRACK entry), when both registers hold their new values. The register testbench checks kp after a K = 0 write and checks kp and ki after a start with a preset K.
