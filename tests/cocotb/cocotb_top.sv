`timescale 1ps/1ps
// Testbench top for the cocotb cases: the inverted reference and the control logic.
module cocotb_top;

  // The reference rises at k x 20 ns, so clk rises at 10 ns + k x 20 ns
  logic        clk = 1'b0;
  logic        rst_n = 1'b1, fb = 1'b0, qdec = 1'b0;   // the bench pulls rst_n low, so reset has an edge
  logic [15:0] tdc_q = 16'h00FF;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pready, pslverr, en, chop, lock;
  logic [4:0]  coarse;
  logic [7:0]  fine;
  logic [7:0]  trim;
  logic [3:0]  m;

  always #10000 clk = ~clk;

  thiquad_ctrl dut (
      .clk, .rst_n, .fb, .qdec, .tdc_q,
      .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
      .en, .coarse, .fine, .trim, .chop, .m, .lock
  );

endmodule
