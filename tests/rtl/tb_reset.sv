`timescale 1ns/1ps
module tb_reset;
  `include "bench.svh"
  `include "top.svh"
  `include "apb.svh"

  int unknown_bits = 0;

  function automatic bit known(input logic [63:0] value);
    return ^value !== 1'bx;
  endfunction

  // Every output bit still X or Z is counted, and the count is printed at the end
  task automatic outputs_known(input string when);
    logic [45:0] all;
    int found;
    all = {prdata, pready, pslverr, en, coarse, fine, trim, chop, m, lock};
    found = 0;
    foreach (all[i]) if (all[i] !== 1'b0 && all[i] !== 1'b1) found++;
    unknown_bits += found;
    check(found == 0, $sformatf("no X or Z on any output %s (%b)", when, all));
  endtask

  initial begin
    logic [15:0] data;
    bit ok;

    // DURING AND AFTER RESET
    #3;
    outputs_known("during reset");
    #40 rst_n = 1'b1;
    @(posedge clk);
    #1;
    outputs_known("after reset");
    check(en && coarse == 16 && fine == 128 && trim == 128 && !chop && m == 12 && !lock,
          "reset codes coarse 16, fine 128, trim 128, en 1, chop 0, M 12");
    check(pready && !pslverr, "pready high and pslverr low");

    // EVERY ADDRESS READS KNOWN
    ok = 1;
    for (int address = 0; address < 16; address++) begin
      apb_read(4'(address), data);
      foreach (data[i]) if (data[i] !== 1'b0 && data[i] !== 1'b1) unknown_bits++;
      if (!known(64'(data))) ok = 0;
    end
    check(ok, "every register reads without X or Z after reset");

    // UNKNOWN INPUTS DURING RESET
    rst_n = 1'b0;
    tdc_q = 'x;
    qdec  = 1'bx;
    repeat (3) @(posedge clk);
    #1;
    outputs_known("in reset with unknown inputs");
    tdc_q = 16'h00FF;
    qdec  = 1'b0;
    rst_n = 1'b1;
    repeat (100) @(posedge clk);
    #1;
    outputs_known("100 cycles after reset");
    check(dut.state == 0, "state stays in RESET without enable");

    $display("unknown_outputs = %0d", unknown_bits);
    finish_bench("tb_reset");
  end
endmodule
