# Comparator decisions following the latch state

The first strongarm fed its two core nodes straight into a NAND latch. At tt on 100 ns RC inputs, every decision copied the latch state whatever the input, and at +0.7 mV the comparator still answered low. The NAND's nMOS gate on each core node was loaded through a stack whose lower device was on or off depending on the held result, so the two core nodes carried different capacitance and the previous decision won.

Moving the core inputs to the bottom of the NAND stacks reversed the effect. With ±1 mV alternating inputs the decisions were then correct, but with ±0.1 mV every decision was the opposite of the input.

Each core node now drives a small inverter, and the inverters set a NOR latch. Both inverters see the same precharged core node and the same low output at every clock edge, so the load no longer depends on the held state. With ±0.1 mV alternating inputs every decision is correct, and with a steady negative input the decisions stay correct down to about 0.04 mV.
