// Sequential unsigned division with an 8-bit saturating quotient.
module ratio_divide (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [19:0] numerator,
    input  logic [15:0] denominator,
    output logic [7:0]  quotient,
    output logic        busy,
    output logic        done
);

  logic [4:0]  steps;
  logic [19:0] dividend, result;
  logic [16:0] remainder, trial;
  logic [15:0] divisor;
  logic        take;
  logic        clock_enable, clock;

  // CLOCK GATE
  // On from the start to the cycle after done, which clears it
  assign clock_enable = start || busy || done;

  clock_gate gate (.clk, .enable(clock_enable), .gated(clock));

  assign trial = {remainder[15:0], dividend[19]};
  assign take  = trial >= {1'b0, divisor};

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      steps     <= '0;
      dividend  <= '0;
      result    <= '0;
      remainder <= '0;
      divisor   <= 16'd1;
      quotient  <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        steps     <= 5'd20;
        dividend  <= numerator;
        result    <= '0;
        remainder <= '0;
        divisor   <= (denominator == 16'd0) ? 16'd1 : denominator;
        busy      <= 1'b1;
      end else if (busy) begin
        remainder <= take ? trial - {1'b0, divisor} : trial;
        dividend  <= {dividend[18:0], 1'b0};
        result    <= {result[18:0], take};
        steps     <= steps - 5'd1;
        if (steps == 5'd1) begin
          busy     <= 1'b0;
          done     <= 1'b1;
          quotient <= ({result[18:0], take} > 20'd255) ? 8'd255 : {result[6:0], take};
        end
      end
    end

endmodule
