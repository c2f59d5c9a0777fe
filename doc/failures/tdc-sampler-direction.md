# TDC samplers read rising and falling taps at different times

The line inverters were widened to 6.0/3.0 µm to bring the LSB under 45 ps at ss. The LSB fell to 31 ps at tt, but the thresholds came in pairs about 14 and 52 ps apart (DNL 0.7), and codes such as 1111010100 appeared.

The single line alternates polarity, so the even TSPC samplers saw a falling input and the odd ones a rising input. A falling input has to charge the first stage through the clocked pMOS stack before the clock rises. A rising input can still pull the first stage down after the clock has risen, until the second stage has discharged. The odd samplers therefore sampled about 80 ps later than the even ones, close to three stages at tt. The old line hid this because its 36 ps LSB happened to fit the offset.

Two comparator samplers on the single line were tried and dropped:

- A StrongARM comparing adjacent taps d(k) and d(k+1). When d(k) falls first, the two taps cross near 0.4 V, where the nMOS input pair barely conducts, so the thresholds came in pairs again.
- A StrongARM comparing each tap with vdd/2. A tap at 0 V leaves only the reference side conducting, so the decision is slow and a late rising tap overtakes it. The odd samplers sampled about 110 ps late.

The fix is a two-rail line. Rails a and b are identical inverter chains with weak cross-coupled inverters at every stage, rail a starts through a pass gate and rail b through an inverter of the same size, and three unsampled stages let the coupling pull the rails into step. Each StrongARM compares the two rails of one stage, so every sampler sees the same differential crossing near mid-supply whichever way its stage switches. At tt the thresholds are 31.1 ps apart with a DNL of 0.02, and no corner or crossing shows a bubble. doc/failures/tdc-bubbles.md describes the old single-line samplers.
