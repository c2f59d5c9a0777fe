# Spurious operating point from a short xhigh poly resistor

With R1 as res_xhigh_po_2p85 of 5.4 um, the operating point at tt with en low put node a at 97 kV. The kit's xhigh poly model has a voltage coefficient that turns the body resistance negative at large voltages, and the shorter the strip the lower that voltage, so the solver found a second solution there. The run then started from nonsense without any error.

R1 is now res_xhigh_po_5p73 of 12.5 um (4.4 kohm), whose voltage coefficient is smaller, and every bench guides the bias with .nodeset: to the disabled state when it starts with en low, to the running state when it starts from the operating point. A parallel count (mult) on this resistor does not divide its value in the kit's model, so it cannot be used to shorten it.
