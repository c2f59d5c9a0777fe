# Phasor prediction of the divider's sensitivity off by a factor of two at tt

The phasor equations of the reference letter (Section III) were meant to say where the divider needs the least input swing. Fed the schematic's small-signal values at the sensing point and the devices' own capacitance, they put that least swing at 9.3 to 9.6 GHz (tt) and 6.9 GHz (ss), where the extracted divider has it at 1.2 to 1.5 GHz and 0.6 to 1.2 GHz (`make divider-lr`, commit 2ec77ad).

The node capacitance was the larger error. An AC run of the extracted divider in the divider bench, with the other latch's outputs held, gives 36.8 fF (tt) and 35.8 fF (ss) on each output once the wiring, outbuf, the kit inverters and the other latch's gates are on it. With that capacitance and the large-signal values of the divider dividing at 1 GHz and 0.6 Vpp, the model's least swing falls at 0.73 GHz (tt) and 0.75 GHz (ss), inside the band. At ss it is 0.34 Vpp against 0.32 simulated, but at tt it is 0.67 Vpp against 0.30 (`make divider-lr LR_WORKERS=2`, commit 527a40e).

What we tried at tt:

- Small-signal values with both clocks at their common mode and the loaded capacitance: 0.27 Vpp at 1.30 GHz, close at tt but 28 % low at ss (0.23 Vpp at 1.11 GHz).
- Large-signal values from a run at 0.6 Vpp: 0.67 Vpp at 0.73 GHz, as above.
- Large-signal values from runs at 0.4 and 0.8 Vpp (`benches/latch_values.py --swing`): 0.27 and 1.54 Vpp. The prediction follows the run it is fed from, because gm1, 1/RO and the output swing change by 1.5 to 3 times over that span.

The causes are outside the letter's linear model: the values depend on the swing, the clock also modulates the load (about a fifth of the injected current at tt, with no term in the model), and below about 0.6 GHz the latch holds its state between sensing phases, which keeps the simulated curve flat where the model loses its range. No fix is made; the simulated sensitivity, not the model, decides the divider's range.
