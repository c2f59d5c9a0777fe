// Sequential division of the loop coefficients by the loop gain K.
module gain_scale #(
    parameter logic [23:0] KP_RESET = 24'd0,
    parameter logic [23:0] KI_RESET = 24'd0,
    parameter logic [7:0]  K_RESET  = 8'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  alpha,     // alpha x 256
    input  logic [7:0]  beta,      // beta x 8192
    input  logic [7:0]  k,         // K x 256
    output logic [23:0] kp,        // alpha / K, 16 fractional bits
    output logic [23:0] ki,        // beta / K, 16 fractional bits
    output logic [7:0]  k_used,
    output logic        busy
);

  // kp = alpha / K and ki = beta / K in real units. Both quotients run
  // side by side in 24 restoring steps, and the old pair stays in use until
  // the last step. The dividend of ki is below 2^19 and the divisor at least
  // 1, so the top five bits of ki are tied to zero, which lets synthesis drop
  // them from the filter's integral path.
  logic [4:0]  steps;
  logic [7:0]  divisor;
  logic [23:0] kp_quotient, ki_quotient;
  logic [8:0]  kp_remainder, ki_remainder;
  logic [8:0]  kp_trial, ki_trial;

  logic kp_bit, ki_bit;
  logic clock_enable, clock;

  // CLOCK GATE
  assign clock_enable = start || busy;

  clock_gate gate (.clk, .enable(clock_enable), .gated(clock));

  assign kp_trial = {kp_remainder[7:0], kp_quotient[23]};
  assign ki_trial = {ki_remainder[7:0], ki_quotient[23]};
  assign kp_bit   = kp_trial >= {1'b0, divisor};
  assign ki_bit   = ki_trial >= {1'b0, divisor};

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      steps        <= '0;
      busy         <= 1'b0;
      divisor      <= 8'd1;
      kp_quotient  <= '0;
      ki_quotient  <= '0;
      kp_remainder <= '0;
      ki_remainder <= '0;
      kp           <= KP_RESET;
      ki           <= KI_RESET;
      k_used       <= K_RESET;
    end else if (start) begin
      steps        <= 5'd24;
      busy         <= 1'b1;
      divisor      <= (k == 8'd0) ? 8'd1 : k;
      kp_quotient  <= {alpha, 16'd0};
      ki_quotient  <= {5'd0, beta, 11'd0};
      kp_remainder <= '0;
      ki_remainder <= '0;
      k_used       <= k;
    end else if (busy) begin
      kp_remainder <= kp_bit ? kp_trial - {1'b0, divisor} : kp_trial;
      ki_remainder <= ki_bit ? ki_trial - {1'b0, divisor} : ki_trial;
      kp_quotient  <= {kp_quotient[22:0], kp_bit};
      ki_quotient  <= {ki_quotient[22:0], ki_bit};
      steps        <= steps - 5'd1;
      if (steps == 5'd1) begin
        busy <= 1'b0;
        kp   <= {kp_quotient[22:0], kp_bit};
        ki   <= {5'd0, ki_quotient[17:0], ki_bit};
      end
    end

endmodule
