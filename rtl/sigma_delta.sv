// First-order sigma-delta on the fractional bits of the fine code.
module sigma_delta (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        run,
    input  logic [23:0] y,
    output logic [7:0]  code
);

  logic [15:0] residue;
  logic [16:0] sum;
  logic [8:0]  rounded;

  assign sum     = {1'b0, residue} + {1'b0, y[15:0]};
  assign rounded = {1'b0, y[23:16]} + {8'd0, sum[16]};
  assign code    = rounded[8] ? 8'd255 : rounded[7:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)     residue <= '0;
    else if (clear) residue <= '0;
    else if (run)   residue <= sum[15:0];

endmodule
