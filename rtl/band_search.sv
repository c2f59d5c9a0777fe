// Upward coarse band search by counting feedback edges against reference cycles.
module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       advance,
    input  logic       start,
    input  logic       restart_window,    // drop the window under way and count it again
    input  logic [7:0] fb_count,
    output logic [4:0] coarse,
    output logic       busy,
    output logic       done,              // one cycle, with coarse and fail final
    output logic       fail
);

  localparam int          SETTLE_CYCLES = 3;      // synchroniser latency after a coarse change
  localparam int          WINDOW_CYCLES = 32;
  localparam logic [7:0]  TARGET        = 8'(WINDOW_CYCLES);

  logic [5:0] tick;
  logic [7:0] first, count, previous;
  logic       previous_valid, stepping, measured;
  logic [4:0] upper;
  logic       upper_valid, upper_above;
  logic [7:0] upper_count;
  logic       above, dropped;
  logic       clock_enable, clock;

  // CLOCK GATE
  // On while the search can change: its start, a window restart, a counting cycle, and the
  // cycle after done, which clears it
  assign clock_enable = start || restart_window || (busy && advance) || done;

  clock_gate gate (.clk, .enable(clock_enable), .gated(clock));

  // WINDOW
  assign measured = busy && advance && (tick == 6'(SETTLE_CYCLES + WINDOW_CYCLES));
  assign count    = fb_count - first;
  assign above    = count > TARGET;
  // A divider pushed past its range gives few or no edges, so a band that
  // counts two or more below the band under it marks the top of the range.
  assign dropped  = previous_valid && (8'(count + 8'd2) <= previous);

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      tick  <= '0;
      first <= '0;
    end else if (start || restart_window || measured) begin
      tick <= '0;
    end else if (busy && advance) begin
      tick <= tick + 6'd1;
      if (tick == 6'(SETTLE_CYCLES)) first <= fb_count;
    end

  // SEARCH
  // Nearer of two counts to the target, the upper band on a tie
  function automatic logic upper_nearer(input logic [7:0] high, input logic [7:0] low);
    return (high - TARGET) <= (TARGET - low);
  endfunction

  task automatic finish(input logic [4:0] band, input logic failed);
    coarse <= band;
    fail   <= failed;
    busy   <= 1'b0;
    done   <= 1'b1;
  endtask

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      coarse         <= '0;
      busy           <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
      stepping       <= 1'b0;
      previous       <= '0;
      previous_valid <= 1'b0;
      upper          <= '0;
      upper_valid    <= 1'b0;
      upper_above    <= 1'b0;
      upper_count    <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        coarse         <= '0;
        busy           <= 1'b1;
        fail           <= 1'b0;
        stepping       <= 1'b0;
        previous_valid <= 1'b0;
        upper_valid    <= 1'b0;
      end else if (measured && !stepping) begin
        // STEPS OF FOUR
        if ((above || dropped) && coarse == 5'd0) begin
          finish(5'd0, 1'b1);
        end else if (above || dropped) begin
          upper       <= coarse;
          upper_valid <= 1'b1;
          upper_above <= above;
          upper_count <= count;
          stepping    <= 1'b1;
          coarse      <= coarse - 5'd3;
        end else if (coarse == 5'd28) begin
          stepping       <= 1'b1;
          coarse         <= 5'd29;
          previous       <= count;
          previous_valid <= 1'b1;
        end else begin
          coarse         <= coarse + 5'd4;
          previous       <= count;
          previous_valid <= 1'b1;
        end
      end else if (measured) begin
        // STEPS OF ONE
        if (above)
          finish(upper_nearer(count, previous) ? coarse : coarse - 5'd1, 1'b0);
        else if (dropped)
          finish(coarse - 5'd1, 1'b0);
        else if (upper_valid && coarse + 5'd1 == upper)
          finish(upper_above && upper_nearer(upper_count, count) ? upper : coarse, 1'b0);
        else if (coarse == 5'd31)
          finish(5'd31, 1'b1);
        else begin
          coarse         <= coarse + 5'd1;
          previous       <= count;
          previous_valid <= 1'b1;
        end
      end
    end

endmodule
