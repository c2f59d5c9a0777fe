// Accumulated feedback-minus-reference cycle count for the unwrapped detector.
module unwrap (
    input  logic              clk,
    input  logic              fb,
    input  logic              rst_n,
    input  logic              capture,   // hold the count at zero
    output logic signed [7:0] difference
);

  // FEEDBACK DOMAIN
  logic [5:0] fb_binary, fb_gray;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary + 6'd1;
      fb_gray   <= (fb_binary + 6'd1) ^ ((fb_binary + 6'd1) >> 1);
    end

  // SYNCHRONISER
  logic [5:0] gray_meta, gray_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end

  logic [5:0] fb_count;

  always_comb begin
    fb_count[5] = gray_sync[5];
    for (int i = 4; i >= 0; i--) fb_count[i] = fb_count[i+1] ^ gray_sync[i];
  end

  // REFERENCE DOMAIN
  logic [5:0] ref_count, offset, offset_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ref_count <= '0;
    else        ref_count <= ref_count + 6'd1;

  assign offset = fb_count - ref_count;

  // Both counts step once a cycle in lock, so the offset is constant there.
  // Its change is accumulated into a wider saturating count, to avoid the
  // 6-bit counters wrapping the sign after 32 slips.
  logic signed [5:0] step;
  logic signed [8:0] sum;

  assign step = signed'(offset - offset_last);
  assign sum  = 9'(difference) + 9'(step);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      offset_last <= '0;
      difference  <= '0;
    end else begin
      offset_last <= offset;
      if (capture)          difference <= '0;
      else if (sum > 127)   difference <= 8'sd127;
      else if (sum < -128)  difference <= -8'sd128;
      else                  difference <= 8'(sum);
    end

endmodule
