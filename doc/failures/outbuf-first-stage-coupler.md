# Buffered outputs stuck at ss with a coupler on the first stage

The first differential outbuf coupled each true chain to its complement with a pair of weak inverters (0.42 and 1.0 um) on the first-stage outputs as well as after the second stage. With the divider's full-swing outputs this gave the smallest duty error in a design deck of the extracted divider and the buffer. In the divider bench's lock rule at ss, 1.5 and 1.7 GHz, out_i stayed at vdd. The divider divided there, but its single-ended swing was 0.23 V, about 0.19 V at the first gate, and the first stages could not overturn the coupled pair.

The first stage is now left uncoupled, and the only coupler sits after the second stage, where both chains swing rail to rail. The first stages' own crossings still differ from the differential crossing by 4 to 66 ps, depending on the corner and on the divider's edges, and the coupler leaves a fifth or less of that. That residue is part of the rise and fall delay figure.
