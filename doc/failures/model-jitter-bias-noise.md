# Jitter estimate over the limit from the bias noise

The first jitter estimate of the model at tt, on the first bias (an 8/0.5 µm diode at about 30 µA), came to 15.4 ps rms from 100 kHz to 25 MHz, over the specification's 15 ps. It was a development run of the model, with the DCO's operating point at coarse 10, fine 55 (1205 MHz), a band table typed in around that point and the TDC's 35.8 ps LSB of that time.

The bias alone gave 14.7 ps in the loop. Nearly all of it was the diode's channel noise, thermal and flicker about equally at 1 MHz, which reaches the ring through the DAC's mirror ratio and passes the pbias pole inside the band. The ring's own thermal and flicker noise gave 1.3 and 0.5 ps, the DAC 2.5 ps and the quantisers 2.3 ps without DCO noise.

The bias was then redesigned around a much larger low-threshold diode (138.6/1 µm at first, 184.8/1 µm now) with a capacitor on its feedback node. The same development run on the 138.6 µm diode gave 7.5 ps from the bias and 11.3 ps in all. The model bench on the present bias gives 4.7 to 5.4 ps from the bias and 8.1 to 10.9 ps in all at tt, ss and ff, inside the limit and the 12 ps stretch goal. Most of the rest is TDC quantisation: the DCO noise walks the phase inside the zero bin, where the loop sees no error.
