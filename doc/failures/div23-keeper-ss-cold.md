# div23 stuck at ss cold, then dividing by one at sf

At the ss_cold crossing (ss, 1.71 V, −40 °C) the TDC bench found a single stop edge in 28 reference cycles. Its stop comes from one div23 cell dividing by three. A lone cell at 150 MHz showed the same: after two output edges, ab rose to only 0.2 to 0.5 V while the clock was high and then fell back, and the cell stopped. ab is pulled up by the third TSPC stage through one 0.42/0.15 µm pMOS, against the keeper's 0.42/1.0 µm nMOS, which holds ab low while ckout is high. At ss and −40 °C the pMOS threshold is high enough that the keeper wins. bb has the same pair.

The first fix widened the two output pull-ups (M9 and M22) to 0.84 µm and lengthened the four keeper devices to 2.0 µm. ss_cold then worked, but fbdiv at sf divided by 8 at M = 12, and a lone cell at sf divided by one at 150 MHz. While the clock was high, fa_x shared charge with fa_t, the node between the clocked pMOS and the NAND pMOS, and rose to about 0.6 V. Over a 3.3 ns clock phase that partly opened the second stage, fa_y sagged, and the stronger pull-up now lifted ab against the weaker keeper. The old sizes had hidden this only because the keeper was strong. The last cell of fbdiv runs at 150 MHz when M = 12, so this case is a real operating point.

The clocked pMOS of both first stages (M1 and M12) now sits next to the output node, so a high clock isolates fa_x and fb_x from the internal node. With that and the pull-up and keeper sizes above, a lone cell divides by two and by three at 150 MHz, 750 MHz and 1 GHz at tt, sf, fs, ss at 105 and −40 °C, and ff at 105 °C with 1.71 V and at −40 °C with 1.89 V. Both benches were run again at every corner and crossing after the change.
