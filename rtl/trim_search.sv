// Successive approximation of the skew trim code from the quadrature comparator.
module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       advance,
    input  logic       start,
    input  logic       restart_bit,      // settle the bit under test again
    input  logic       chop_en,          // search once in each chop state
    input  logic       qdec,             // 1: the skew needs a higher trim code
    output logic [7:0] trim,
    output logic       chop,
    output logic       busy,
    output logic       done,             // one cycle, with trim and fail final
    output logic       fail
);

  localparam int         SETTLE_CYCLES = 16;     // detector RC settling for each bit
  localparam logic [7:0] NEUTRAL       = 8'd128;

  logic [4:0] tick;
  logic [2:0] bit_index;
  logic [7:0] result, first_result;
  logic       first_end, decide;
  logic [7:0] trial, kept;
  logic       kept_end, opposite_ends;
  logic [8:0] sum;
  logic       clock_enable, clock;

  // CLOCK GATE
  // On while the search can change: its start, a bit restart, a settling cycle, and the cycle
  // after done, which clears it
  assign clock_enable = start || restart_bit || (busy && advance) || done;

  clock_gate gate (.clk, .enable(clock_enable), .gated(clock));

  assign trial  = result | (8'd1 << bit_index);
  assign decide = busy && advance && (tick == 5'(SETTLE_CYCLES - 1));
  assign kept   = qdec ? trial : result;
  assign sum    = {1'b0, first_result} + {1'b0, kept} + 9'd1;

  // A search that clips was told at every bit that the null lies beyond its
  // end, so its end code is kept in the mean. Only a pair that ends at
  // opposite ends, as a stuck comparator gives through the chop, returns
  // to neutral.
  assign kept_end      = (kept == 8'd0) || (kept == 8'd255);
  assign opposite_ends = first_end && kept_end && (first_result[7] != kept[7]);

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      tick         <= '0;
      bit_index    <= 3'd7;
      result       <= '0;
      first_result <= '0;
      first_end    <= 1'b0;
      trim         <= NEUTRAL;
      chop         <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        tick      <= '0;
        bit_index <= 3'd7;
        result    <= '0;
        chop      <= 1'b0;
        busy      <= 1'b1;
        fail      <= 1'b0;
        trim      <= NEUTRAL;
      end else if (restart_bit) begin
        tick <= '0;
      end else if (decide) begin
        tick <= '0;
        if (bit_index != 3'd0) begin
          result    <= kept;
          bit_index <= bit_index - 3'd1;
          trim      <= kept | (8'd1 << (bit_index - 3'd1));
        end else if (chop_en && !chop) begin
          // SECOND SEARCH, CHOPPED
          first_result <= kept;
          first_end    <= kept_end;
          result       <= '0;
          bit_index    <= 3'd7;
          chop         <= 1'b1;
          trim         <= NEUTRAL;
        end else begin
          // RESULT
          busy <= 1'b0;
          done <= 1'b1;
          chop <= 1'b0;
          if (!chop) begin
            trim <= kept;
            fail <= kept_end;
          end else if (opposite_ends) begin
            trim <= NEUTRAL;
            fail <= 1'b1;
          end else begin
            trim <= sum[8:1];
            fail <= first_end || kept_end;
          end
        end
      end else if (busy && advance) begin
        tick <= tick + 5'd1;
      end
    end

endmodule
