`timescale 1ns/1ps
module tb_clock_gate;
  `include "bench.svh"

  logic       clk = 0, rst_n = 0;
  logic       enable_from_bench = 0, enable_from_register, enable;
  logic       gated;
  logic [7:0] launched, on_clk, on_gated, from_gated;
  logic [3:0] pattern;
  bit         use_register = 0;

  clock_gate dut (.clk, .enable, .gated);

  always #10 clk = ~clk;

  // REGISTERS ON BOTH CLOCKS
  // on_gated samples the counter that clk launches in the same time step, and from_gated reads
  // back the register on the gated clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      launched   <= '0;
      on_clk     <= '0;
      from_gated <= '0;
      pattern    <= '0;
    end else begin
      launched   <= launched + 8'd1;
      on_clk     <= launched;
      from_gated <= on_gated;
      pattern    <= pattern + 4'd1;
    end

  always_ff @(posedge gated or negedge rst_n)
    if (!rst_n) on_gated <= '0;
    else        on_gated <= launched;

  assign enable_from_register = pattern[0] ^ pattern[2];
  assign enable = use_register ? enable_from_register : enable_from_bench;

  // EDGES OF THE GATED CLOCK
  // clk rises at 10 ns + k x 20 ns. Every pulse of gated must be a whole high phase of clk, so no
  // glitch or shortened pulse passes.
  int  stray_edges = 0, gated_edges = 0;
  real rose_at;

  always @(posedge gated) begin
    gated_edges++;
    rose_at = $realtime;
    if (int'($realtime * 1000.0) % 20000 != 10000) stray_edges++;
  end

  always @(negedge gated)
    if ($realtime - rose_at != 10.0) stray_edges++;

  initial begin
    logic [7:0] held, previous;
    int         edges, expected;
    bit         enabled_then;

    #25 rst_n = 1;

    // Enabled: a register on the gated clock sees the old value, as one on clk does
    @(negedge clk) enable_from_bench = 1;
    repeat (4) @(posedge clk);
    #1;
    check(on_gated == on_clk && on_gated == launched - 8'd1,
          $sformatf("gated register samples the value before the edge (%0d, clk %0d, counter %0d)",
                    on_gated, on_clk, launched));
    check(from_gated == on_gated - 8'd1, $sformatf("register on clk reads the gated one before the edge (%0d)",
                                                   from_gated));

    // Disabled: the register holds
    @(negedge clk) enable_from_bench = 0;
    held = on_gated;
    repeat (5) @(posedge clk);
    #1;
    check(on_gated == held, "gated register holds while the gate is off");

    // Enable while clk is high does not reach this edge's half-cycle
    @(posedge clk) #2 enable_from_bench = 1;
    #3 enable_from_bench = 0;
    #1 enable_from_bench = 1;
    #2 enable_from_bench = 0;
    @(negedge clk) #1;
    check(on_gated == held, "enable pulses while clk is high make no edge");

    // Enable pulses while clk is low reach the next edge only through their last value
    #2 enable_from_bench = 1;
    #2 enable_from_bench = 0;
    @(posedge clk) #1;
    check(on_gated == held, "an enable pulse that ends before the edge makes no edge");
    @(negedge clk) #1 enable_from_bench = 1;
    @(posedge clk) #1 enable_from_bench = 0;
    check(on_gated == launched - 8'd1, "an enable held to the edge clocks that edge only");
    held = on_gated;
    @(posedge clk) #1;
    check(on_gated == held, "an enable that falls while clk is high stops the next edge");

    // Enable from a register on clk: exactly the edges that an enable flip-flop would take
    use_register = 1;
    edges = 0;
    expected = 0;
    repeat (64) begin
      @(negedge clk);
      enabled_then = enable;
      previous = launched;
      held = on_gated;
      @(posedge clk) #1;
      if (enabled_then) expected++;
      if (enabled_then ? on_gated == previous : on_gated == held) edges++;
    end
    check(edges == 64 && expected > 16 && expected < 48,
          $sformatf("register enable: %0d of 64 edges as an enable flip-flop, %0d clocked", edges, expected));

    check(stray_edges == 0, $sformatf("no gated edge away from a clk edge (%0d stray of %0d)",
                                      stray_edges, gated_edges));
    finish_bench("tb_clock_gate");
  end

endmodule
