// Lock qualification and loss-of-lock detection on the phase error.
module lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              run,
    input  logic              allow,       // lock may be asserted
    input  logic signed [3:0] error,
    input  logic              saturated,
    input  logic              slipped,     // feedback edge missing or extra, now or since the baseline
    input  logic [2:0]        window,
    input  logic [5:0]        lock_count,
    input  logic [3:0]        loss_count,
    output logic              good,        // this sample is inside the window
    output logic [5:0]        good_run,    // good samples in a row before this one
    output logic              lock,
    output logic              qualify,     // lock rises on this edge
    output logic              loss         // lock falls on this edge
);

  logic [3:0] bad_run;
  logic [3:0] magnitude;
  logic [5:0] good_next;
  logic [3:0] bad_next;

  assign magnitude = error[3] ? 4'(-error) : 4'(error);
  // A TDC that gets no stop edge keeps its last code, so a sample counts as
  // good only with the cycle count in step, and a slip counts as bad.
  assign good      = !saturated && !slipped && (magnitude <= {1'b0, window});
  assign good_next = (good_run == 6'd63) ? good_run : good_run + 6'd1;
  assign bad_next  = (bad_run == 4'd15) ? bad_run : bad_run + 4'd1;

  assign qualify = run && allow && !lock && good && (good_next >= lock_count);
  assign loss    = run && lock && (saturated || slipped) && (bad_next >= loss_count);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      good_run <= '0;
      bad_run  <= '0;
      lock     <= 1'b0;
    end else if (clear) begin
      good_run <= '0;
      bad_run  <= '0;
      lock     <= 1'b0;
    end else if (run) begin
      good_run <= good ? good_next : 6'd0;
      bad_run  <= (saturated || slipped) ? bad_next : 4'd0;
      if (qualify)   lock <= 1'b1;
      else if (loss) lock <= 1'b0;
    end

endmodule
