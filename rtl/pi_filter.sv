// Proportional-integral filter giving the fine code in 8.16 fixed point.
module pi_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,        // start the integrator at start_code
    input  logic [7:0]        start_code,
    input  logic [2:0]        start_fraction,  // eighths of a fine code
    input  logic              run,         // integrate this sample
    input  logic signed [3:0] error,
    input  logic [23:0]       kp,          // fine codes per TDC LSB, 16 fractional bits
    input  logic [23:0]       ki,
    input  logic signed [8:0] offset,      // whole fine codes added to the output only
    input  logic signed [9:0] jump,        // whole fine codes added to the integrator, from this sample on
    output logic [23:0]       integ,
    output logic [23:0]       y
);

  localparam logic signed [29:0] FULL = 30'h00FF_FFFF;

  logic signed [29:0] proportional, increment, integ_next, y_wide;

  assign proportional = signed'({6'b0, kp}) * error;
  assign increment    = run ? signed'({6'b0, ki}) * error : 30'sd0;
  assign integ_next   = signed'({6'b0, integ}) + increment + (30'(jump) <<< 16);
  // The jump reaches the output in the same sample, so a coarse step and its
  // compensating fine jump land on the DCO together.
  assign y_wide       = signed'({6'b0, integ}) + proportional + (30'(offset) <<< 16) + (30'(jump) <<< 16);

  // OUTPUT CLAMP
  always_comb
    if (y_wide < 0)         y = '0;
    else if (y_wide > FULL) y = FULL[23:0];
    else                    y = y_wide[23:0];

  // INTEGRATOR
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                  integ <= {8'd128, 16'd0};
    else if (load)               integ <= {start_code, start_fraction, 13'd0};
    else if (integ_next < 0)     integ <= '0;
    else if (integ_next > FULL)  integ <= FULL[23:0];
    else                         integ <= integ_next[23:0];

endmodule
