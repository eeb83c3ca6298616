// ----------------------------------------------------------------------------
// bbpd_model.v   Behavioural bang-bang sampler
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// in = {t5 .. t0, fb, ref}; early = 1 when fb leads ref
module bbpd_model(input wire [7:0] in, output reg [0:0] out);
  initial out = 1'b0;

  always @(posedge in[0])
    out[0] <= #10 in[1];
endmodule
