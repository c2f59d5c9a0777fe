`timescale 1ps/1ps
// Testbench top for the routed netlist in LOCK: the inverted reference, the logic and its VCD window.
module power_top;

  logic        clk_logic = 1'b0;
  logic        clk;
  logic        rst_n = 1'b1, fb = 1'b0, qdec = 1'b0;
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
  logic        window = 1'b0;     // raised by the workload on a clk edge in LOCK

  // CLOCKS
  // The netlist's flip-flops switch 1 ns after their edge, so the workload reads the codes on a
  // copy of the clock 2 ns late and sees them in the cycle that the RTL gives them. The plant
  // then takes each code 2 ns after the logic's edge, as the logic's own output delay would.
  always #10000 clk_logic = ~clk_logic;
  assign #2000 clk = clk_logic;

  thiquad_ctrl dut (
      .clk(clk_logic), .rst_n, .fb, .qdec, .tdc_q,
      .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
      .en, .coarse, .fine, .trim, .chop, .m, .lock
  );

  // VCD WINDOW
  // Depth 2 dumps the ports of every cell, which OpenSTA reads as pins. The dump starts on the
  // window's edge and the workload ends the run on the last edge of the window, so the file spans
  // exactly the window.
  string vcd_file;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "lock.vcd";
    @(posedge window);
    $dumpfile(vcd_file);
    $dumpvars(2, dut);
  end

endmodule
