// Feedback edges counted against reference cycles, for the unwrapped detector and the band search.
module unwrap #(
    parameter int LIMIT = 1                  // largest accumulated difference kept, in cycles
) (
    input  logic              clk,
    input  logic              fb,
    input  logic              rst_n,
    input  logic              capture,       // hold the difference at zero and report no slip
    output logic [7:0]        fb_count,      // feedback edges, synchronised to clk and registered
    output logic signed [3:0] slip,          // feedback minus reference edges in the last cycle
    output logic signed [7:0] difference
);

  // FEEDBACK DOMAIN
  logic [7:0] fb_binary, fb_gray;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary + 8'd1;
      fb_gray   <= (fb_binary + 8'd1) ^ ((fb_binary + 8'd1) >> 1);
    end

  // SYNCHRONISER
  logic [7:0] gray_meta, gray_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end

  logic [7:0] fb_binary_sync;

  always_comb begin
    fb_binary_sync[7] = gray_sync[7];
    for (int i = 6; i >= 0; i--) fb_binary_sync[i] = fb_binary_sync[i+1] ^ gray_sync[i];
  end

  // REFERENCE DOMAIN
  logic [7:0] ref_count, offset, offset_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ref_count <= '0;
    else        ref_count <= ref_count + 8'd1;

  assign offset = fb_binary_sync - ref_count;

  // PIPELINE
  // The count and its step are registered once more, so the loop sees the
  // feedback count in the same cycle as the registered TDC code.
  logic signed [7:0] step_early, step;

  assign step_early = signed'(offset - offset_last);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      offset_last <= '0;
      fb_count    <= '0;
      step        <= '0;
    end else begin
      offset_last <= offset;
      fb_count    <= fb_binary_sync;
      step        <= step_early;
    end

  // Both counts step once a cycle in lock, so the offset is constant there and
  // its change is a slip. The accumulated difference is limited to +-LIMIT, so
  // after a run of slips in one direction the first slip back returns it to
  // zero, as in a phase-frequency detector.
  logic signed [8:0] sum;

  assign sum  = 9'(difference) + 9'(step);
  assign slip = capture ? 4'sd0 : (step > 7) ? 4'sd7 : (step < -8) ? -4'sd8 : 4'(step);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)            difference <= '0;
    else if (capture)      difference <= '0;
    else if (sum > LIMIT)  difference <= 8'(LIMIT);
    else if (sum < -LIMIT) difference <= 8'(-LIMIT);
    else                   difference <= 8'(sum);

endmodule
