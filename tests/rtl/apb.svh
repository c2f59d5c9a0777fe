// APB3 MASTER
task automatic apb_write(input logic [3:0] address, input logic [15:0] data);
  @(negedge clk);
  psel    = 1'b1;
  penable = 1'b0;
  pwrite  = 1'b1;
  paddr   = address;
  pwdata  = data;
  @(negedge clk);
  penable = 1'b1;
  @(posedge clk);
  #1;
  psel    = 1'b0;
  penable = 1'b0;
  pwrite  = 1'b0;
endtask

task automatic apb_read(input logic [3:0] address, output logic [15:0] data);
  @(negedge clk);
  psel    = 1'b1;
  penable = 1'b0;
  pwrite  = 1'b0;
  paddr   = address;
  @(negedge clk);
  penable = 1'b1;
  #1 data = prdata;
  @(posedge clk);
  #1;
  psel    = 1'b0;
  penable = 1'b0;
endtask
