// Latch-based clock gate for the registers of a block that is idle.
module clock_gate (
    input  logic clk,
    input  logic enable,       // sampled while clk is low
    output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  // The gated clock must stay a continuous assignment from clk with no delay. A register on it
  // then triggers in the same time step as a register on clk, before either updates, so it
  // samples the values from before the edge as it would on clk.
  logic open;

  always_latch
    if (!clk) open <= enable;

  assign gated = clk && open;
`endif

endmodule
