// ----------------------------------------------------------------------------
// dtc_model.v   Behavioural code-controlled edge delay
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// in = {c6 .. c0, in}; only the rising edge carries the code
module dtc_model(input wire [7:0] in, output reg [0:0] out);
  localparam real T_ZERO = 20.0;
  localparam real T_LSB  = 1.6;

  initial out = 1'b0;

  always @(posedge in[0])
    out[0] <= #(T_ZERO + T_LSB * in[7:1]) 1'b1;

  always @(negedge in[0])
    out[0] <= #(T_ZERO) 1'b0;
endmodule
