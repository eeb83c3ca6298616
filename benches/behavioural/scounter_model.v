// ----------------------------------------------------------------------------
// scounter_model.v   Behavioural swallow counter
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// in = {s1, s0, div, clk}; mc stays high for S prescaler cycles after reload
module scounter_model(input wire [3:0] in, output wire [0:0] out);
  reg [1:0] left = 2'd0;

  always @(posedge in[0]) begin
    if (in[1])
      left <= #5 in[3:2];
    else if (left != 2'd0)
      left <= #5 left - 2'd1;
  end

  assign out[0] = (left != 2'd0);
endmodule
