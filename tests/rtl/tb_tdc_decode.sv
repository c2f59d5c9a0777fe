`timescale 1ns/1ps
module tb_tdc_decode;
  `include "bench.svh"

  logic [15:0]       code;
  logic [4:0]        count;
  logic signed [3:0] error;
  logic              saturated;

  tdc_decode dut (.code, .count, .error, .saturated);

  function automatic logic [15:0] thermometer(input int ones);
    return 16'((32'd1 << ones) - 1);
  endfunction

  initial begin
    bit ok;

    // EVERY COUNT
    ok = 1;
    for (int ones = 0; ones <= 16; ones++) begin
      int expected;
      code = thermometer(ones);
      #1;
      expected = (ones == 16) ? 7 : ones - 8;
      if (count != ones || error != expected || saturated != (ones == 0 || ones == 16)) begin
        $display("  count %0d read as %0d, e=%0d, saturated=%0d", ones, count, error, saturated);
        ok = 0;
      end
    end
    check(ok, "every thermometer count 0 to 16");

    // SATURATION
    code = 16'h0000; #1;
    check(error == -8 && saturated, "all zeros read -8, saturated");
    code = 16'hFFFF; #1;
    check(error == 7 && saturated, "all ones read +7, saturated");
    code = 16'h7FFF; #1;
    check(error == 7 && !saturated, "15 ones read +7, not saturated");
    code = 16'h0001; #1;
    check(error == -7 && !saturated, "1 one reads -7, not saturated");

    // BUBBLES
    code = 16'b0000_0011_1011_1111; #1;
    check(count == 9 && error == 1, "bubble below the edge (9 ones)");
    code = 16'b0000_0000_1111_1011; #1;
    check(count == 7 && error == -1, "bubble at bit 2 (7 ones)");

    finish_bench("tb_tdc_decode");
  end
endmodule
