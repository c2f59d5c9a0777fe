// Unwrapped phase detector: a saturated TDC sample takes the sign of the cycle difference.
module phase_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              advance,
    input  logic              clear,
    input  logic signed [3:0] tdc_error,
    input  logic              saturated,
    input  logic signed [7:0] difference,
    output logic signed [3:0] error
);

  logic              last_saturated, last_negative, last_error_negative;
  logic [1:0]        held;
  logic              jump;

  // A feedback edge more than half a period late samples the reference's
  // falling half and reads count 0, the same as an early edge. The cycle
  // difference shows the lost edge only two to three samples later, through
  // the synchroniser, so a saturated sample that jumps to the other end of the
  // TDC keeps the sign before the jump for three samples. A true crossing of
  // zero that skips the window is then followed three samples late.
  assign jump = saturated && last_saturated && (tdc_error[3] != last_negative);

  always_comb
    if (!saturated)                   error = tdc_error;
    else if (difference < 0)          error = 4'sd7;
    else if (difference > 0)          error = -4'sd8;
    else if (jump || held != 2'd0)    error = last_error_negative ? -4'sd8 : 4'sd7;
    else                              error = tdc_error;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_saturated      <= 1'b0;
      last_negative       <= 1'b0;
      last_error_negative <= 1'b0;
      held                <= '0;
    end else if (clear) begin
      last_saturated      <= 1'b0;
      last_negative       <= 1'b0;
      last_error_negative <= 1'b0;
      held                <= '0;
    end else if (advance) begin
      last_saturated      <= saturated;
      last_negative       <= tdc_error[3];
      last_error_negative <= error[3];
      if (!saturated)     held <= '0;
      else if (jump)      held <= 2'd2;
      else if (held != 0) held <= held - 2'd1;
    end

endmodule
