// ----------------------------------------------------------------------------
// retime_model.v   Behavioural VCO-edge retimer
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// in = {clk, d}
module retime_model(input wire [1:0] in, output wire [0:0] out);
  reg q = 1'b0;

  always @(posedge in[1])
    q <= #8 in[0];

  assign out[0] = q;
endmodule
