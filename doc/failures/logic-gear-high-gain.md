# Acquisition gear unstable at the largest loop gain

The model bench at ff (`make model CORNER=ff`, schematic block benches) fitted K = 1.11 at N = 16, where 800 MHz lies in the lowest coarse band and one fine code is about 0.13 % of the frequency, twice the architecture's budget. The RTL's cold start around that plant stayed in FREQ until its third time-out, parked in TRACK with `acq_fail` set, and locked after 77 us, against the specification's 40 us. N = 20 and 24 locked in 17 and 16 us.

The trace showed a four-cycle limit cycle inside FREQ: errors of +1, -8 (saturated), -1 and +7 (saturated) LSB, with the fine code swinging between 142 and 179. The gear's gains (1.5 fine codes per LSB inside the TDC window, 2.5 on a saturated sample, so a 20-code steering offset) were chosen for K up to 0.7. At K = 1.11 the proportional loop gain is 1.7 inside the window and 2.8 when saturated, and one steering step moves the phase by about 22 LSB, more than the 16-LSB window, so each correction lands saturated on the other side. The typed-in plants of the logic bench stopped at K = 0.67 and did not show it.

The fix halves the gear: 0.75 and 0.1875 inside the window, 1.25 on a saturated sample (a 10-code steering offset, about 11 LSB at K = 1.11). The cold start around the same ff plant then locks in 15.4 us at N = 16, 16.7 us at N = 20 and 16.8 us at N = 24, with no flag. A typed-in plant with K = 1.11 (`k111`) joined the acquisition cases: with the first gains its cold start took 22 to 55 us over three seeds, with the halved gains 14 us. All 203 cases of `make cocotb` pass; the slowest start is now 35.5 us at K = 0.10 (32.9 us before), where the halved gains pull in more slowly.
