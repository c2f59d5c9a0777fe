# Divider counted as dividing with too little swing

At ss the first divider bench counted division up to 2.4 GHz, although the differential outputs swung only about 0.42 V either side of zero (single-ended 0.91 to 1.42 V). The bench judged the divider's own outputs only. With the first-cut output buffer, whose first stage was a plain inverter, out_i stayed at vdd at 2.0 and 2.4 GHz, so that range could not be used.

The lock rule now also requires both buffered outputs (out_i and out_q behind outbuf) to pass 10 % and 90 % of vdd in every period and to divide by two. The buffer has since been changed to an AC-coupled, self-biased first stage, and with it the same old divider at ss and 2.4 GHz does toggle out_i and out_q rail to rail. The rule follows whichever buffer is in the netlist, so the upper edge is read at the swing the next stage can use.
