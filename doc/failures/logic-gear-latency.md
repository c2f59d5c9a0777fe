# Acquisition gear with the pipelined update

Once the TDC code was registered before any arithmetic, the code computed from a sample reached the DCO 1.5 reference cycles after its reference edge instead of 0.5. With the acquisition gains unchanged (0.75 and 0.1875 inside the window, 1.25 and 1/16 on a saturated sample), the logic bench missed 45 of its 208 cases. At K = 1.11 FREQ never ended, since the in-window loop gain of 0.83 is at the edge of stability with that delay. At K = 0.10 GAIN kept the preset K, and several starts took more than 40 µs.

Smaller gains (0.5625 and 1/16 inside the window, 0.5 on a saturated sample) cured K = 1.11 but made K = 0.10 too slow. There FREQ spends most of its time in a slow swing between the two saturated ends, and each pass through the window is braked only by the steering offset. A 10-code offset (1.25) brought all but one start at K = 0.10 within 40 µs, but at K = 1.11, where it moves the phase about 11 LSB a cycle and the phase keeps moving for two samples before a correction acts, FREQ did not end in 15 of the 16 starts from +6 %. With 8 codes and 0.6875 inside the window, one start at K = 1.11 still stayed in FREQ, in a limit cycle of about eight cycles between count 0 and count 16.

The fix keeps the steering at 8 codes (1), about 9 LSB a cycle at K = 1.11, and doubles it once 16 saturated samples in a row have been on the same side, as in the long swings at a low K. Inside the window the gear is 0.625 and 1/32, a lower integral gain that damps the delayed loop at K = 0.10, where GAIN settles on it before its ramps. All 208 cases then pass (commit 97f71d3). The slowest cold start is 38.8 µs at K = 0.10 (36.1 µs before the pipeline), and GAIN measures K within −13.6 to +6.6 % of the plant's in the 192 acquisition starts.
