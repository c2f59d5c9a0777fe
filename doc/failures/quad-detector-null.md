# Quadrature detector null away from zero

The first quad_det swapped its XOR and XNOR outputs between the two filters to chop. With a stand-in divider, the chain trimmed to +1.98 degrees at ss, because the detector itself nulled at +1.6 degrees there. The XOR and XNOR gates do not have the same timing, and that difference sits ahead of an output swap, so it has the same sign in both chop states and the mean of the two searches keeps it.

Moving the chop to the gate inputs (q's true and complement trade places, so the same XOR gate computes the XNOR) makes the gates' offsets reverse with the signal. That left a common offset of about 0.9 degrees at tt and ss, because each complement came from one inverter and each true phase from two, and only q's phases traded places. Passing each complement through an always-on transmission gate instead brought the error after trim to 0.12 to 0.25 degrees at the five corners.

The mismatch run then showed errors after trim of up to 2 degrees. The front end was slow (70 to 200 ps from the pin to the gate inputs), so the i and q paths differed by 8 to 15 ps in some samples, and that part of the offset does not reverse with a swap of q's phases. Making every device three times wider only roughly halved it.

In the present cell i and q also trade paths with the chop, so the mismatch of the two paths reverses with the signal and cancels in the mean of the two searches, like the gate, filter and comparator offsets. Each path makes its complement in one stage from the input and its true phase in two, and a small cross-coupled pair makes the two cross together.

Measuring the comparator threshold with a ramp in one direction read it late by the comparator's hysteresis of about 2 mV, which made both chop states look alike. The detector bench now sweeps up and down and takes the mean of the two crossings.
