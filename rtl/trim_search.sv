// Successive approximation of the skew trim code from the quadrature comparator.
module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       advance,
    input  logic       start,
    input  logic       restart_bit,      // settle the bit under test again
    input  logic       chop_en,          // search once in each chop state
    input  logic       qdec,             // 1: the skew needs a higher trim code
    output logic [6:0] trim,
    output logic       chop,
    output logic       busy,
    output logic       done,             // one cycle, with trim and fail final
    output logic       fail
);

  localparam int SETTLE_CYCLES = 16;     // detector RC settling for each bit

  logic [4:0] tick;
  logic [2:0] bit_index;
  logic [6:0] result, first_result;
  logic       first_fail, decide;
  logic [6:0] trial, kept;
  logic [7:0] sum;

  assign trial  = result | (7'd1 << bit_index);
  assign decide = busy && advance && (tick == 5'(SETTLE_CYCLES - 1));
  assign kept   = qdec ? trial : result;
  assign sum    = {1'b0, first_result} + {1'b0, kept} + 8'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tick         <= '0;
      bit_index    <= 3'd6;
      result       <= '0;
      first_result <= '0;
      first_fail   <= 1'b0;
      trim         <= 7'd64;
      chop         <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        tick      <= '0;
        bit_index <= 3'd6;
        result    <= '0;
        chop      <= 1'b0;
        busy      <= 1'b1;
        fail      <= 1'b0;
        trim      <= 7'd64;
      end else if (restart_bit) begin
        tick <= '0;
      end else if (decide) begin
        tick <= '0;
        if (bit_index != 3'd0) begin
          result    <= kept;
          bit_index <= bit_index - 3'd1;
          trim      <= kept | (7'd1 << (bit_index - 3'd1));
        end else if (chop_en && !chop) begin
          // SECOND SEARCH, CHOPPED
          first_result <= kept;
          first_fail   <= (kept == 7'd0) || (kept == 7'd127);
          result       <= '0;
          bit_index    <= 3'd6;
          chop         <= 1'b1;
          trim         <= 7'd64;
        end else begin
          // A search that ends at either end keeps its end code.
          busy <= 1'b0;
          done <= 1'b1;
          chop <= 1'b0;
          if (!chop) begin
            trim <= kept;
            fail <= (kept == 7'd0) || (kept == 7'd127);
          end else if (first_fail) begin
            trim <= first_result;
            fail <= 1'b1;
          end else if (kept == 7'd0 || kept == 7'd127) begin
            trim <= kept;
            fail <= 1'b1;
          end else begin
            trim <= sum[7:1];
            fail <= 1'b0;
          end
        end
      end else if (busy && advance) begin
        tick <= tick + 5'd1;
      end
    end

endmodule
