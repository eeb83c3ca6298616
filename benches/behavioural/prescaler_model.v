// ----------------------------------------------------------------------------
// prescaler_model.v   Behavioural divide-by-3/4
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// in = {mc, clk}
module prescaler_model(input wire [1:0] in, output wire [0:0] out);
  reg [1:0] q = 2'b00;

  always @(posedge in[0]) begin
    q[0] <= #5 ~(q[1] | (q[0] & ~in[1]));
    q[1] <= #5 q[0];
  end

  assign out[0] = q[1];
endmodule
