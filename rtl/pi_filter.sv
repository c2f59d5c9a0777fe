// Proportional-integral filter giving the fine code in 8.16 fixed point.
module pi_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,        // start the integrator at start_code
    input  logic [7:0]        start_code,
    input  logic              run,
    input  logic signed [3:0] error,
    input  logic [23:0]       kp,          // fine codes per TDC LSB, 16 fractional bits
    input  logic [23:0]       ki,
    output logic [23:0]       y
);

  localparam logic [23:0] FULL = 24'hFF_FFFF;

  logic [23:0] integ;
  logic signed [29:0] proportional, increment, integ_next, y_wide;

  assign proportional = signed'({6'b0, kp}) * error;
  assign increment    = signed'({6'b0, ki}) * error;
  assign integ_next   = signed'({6'b0, integ}) + increment;
  assign y_wide       = signed'({6'b0, integ}) + proportional;

  // OUTPUT CLAMP
  always_comb
    if (y_wide < 0)                        y = '0;
    else if (y_wide > signed'({6'b0, FULL})) y = FULL;
    else                                   y = y_wide[23:0];

  // INTEGRATOR
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                                  integ <= {8'd128, 16'd0};
    else if (load)                               integ <= {start_code, 16'd0};
    else if (run) begin
      if (integ_next < 0)                        integ <= '0;
      else if (integ_next > signed'({6'b0, FULL})) integ <= FULL;
      else                                       integ <= integ_next[23:0];
    end

endmodule
