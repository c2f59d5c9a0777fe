# TDC bubbles between even and odd samplers

With alternating stage polarity, the even samplers see a falling input and the odd samplers a rising one. The TSPC first stage samples the two directions at different points, and at tt the offset is larger than one stage delay, so patterns such as 1101 appear near the edge of the code.

The count of ones still steps every 36 ps with a DNL near 0.01 LSB, so a bubble-tolerant count reads the right code. The outputs are not yet a strict thermometer code. Matching the two sampling points (for example a skewed first stage in the even samplers) has not been tried.
