# Overshoot agreement missed at ss

In the CI run of commit 03dac22 the loop bench's overshoot agreement was 25.3 % at ss, against at most 20 % (`model_overshoot`); tt gave 6.6 % and ff 3.0 %, and the settling agreement was 0.6 to 3.1 % at all three. The settling runs on bench models undershot to 32.0 ps on average over the four start offsets, and the model, run from the same presets and offsets, to 23.9 ps.

What the runs show: cycle by cycle the four runs follow the model within a few picoseconds from 200 ps down into the ±50 ps band. They part only in the undershoot, which stays inside one TDC LSB (39 ps at ss), where the loop's correction is set by whether single counts fall on either side of a threshold. The run started 0.75 LSB late was still falling (−37 ps) when the offset runs stopped at cycle 28, which is the bench's rule of 1.5 times the first run's settling time plus 12 cycles.

Earlier, with presets from the band ends (CI run of commit 10c7966), the same row missed at tt instead (24.1 %), and moving the presets to the DCO's probes near 1.2 GHz brought tt to 6.6 %.

The offset runs now stop at a count fixed from the model (its mean trace's undershoot plus 20 cycles), and the overshoot is taken from the mean of the four aligned traces in the model and the runs alike. In the loop bench's run at ss on commit 04c981e the row gives 12.7 % (the runs' mean undershoots to 27.3 ps, the model's to 23.8 ps), with 5.7 % at tt and 0.1 % at ff.

What remains at ss is in the TDC. Its decisions depend on the previous decision, and the thresholds that the step crosses on its way down sit 3.4 to 3.7 ps earlier in the runs than the TDC bench's upward walk gives. The model with that shift agrees within 0.7 %. The failure note on TDC decisions that follow the previous decision has the figures. The row is met at the three corners, and the TDC's hysteresis is not mended.
