// Thermometer decode of the TDC into a signed phase error.
module tdc_decode (
    input  logic [15:0]       code,
    output logic [4:0]        count,
    output logic signed [3:0] error,
    output logic              saturated
);

  // Counting ones rather than finding the first zero makes a bubble cost
  // at most one LSB.
  always_comb begin
    count = '0;
    for (int i = 0; i < 16; i++) count = count + 5'(code[i]);
  end

  // The ends are read from the code itself and count - 8 as the count's low
  // bits with bit 3 inverted, so neither waits for the count's carry.
  assign saturated = (code == 16'h0000) || (code == 16'hFFFF);
  assign error     = (code == 16'hFFFF) ? 4'sd7 : signed'({~count[3], count[2:0]});

endmodule
