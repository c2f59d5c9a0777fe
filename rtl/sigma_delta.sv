// First-order sigma-delta on the fractional bits of the fine code.
module sigma_delta (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               run,
    input  logic signed [29:0] y,        // fine code in 8.16, not clamped
    output logic [7:0]         code
);

  logic [15:0]        residue;
  logic signed [29:0] sum;

  // The residue is added before the clamp, so one adder serves the filter's
  // sum and the modulator.
  assign sum  = y + signed'({14'd0, residue});
  assign code = (sum < 0) ? 8'd0 : (sum[29:24] != 6'd0) ? 8'd255 : sum[23:16];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)     residue <= '0;
    else if (clear) residue <= '0;
    else if (run)   residue <= sum[15:0];

endmodule
