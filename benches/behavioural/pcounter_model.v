// ----------------------------------------------------------------------------
// pcounter_model.v   Behavioural loadable program counter
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// in = {p3, p2, p1, p0, clk}
module pcounter_model(input wire [4:0] in, output wire [0:0] out);
  reg [3:0] count = 4'd1;
  reg       div = 1'b0;

  always @(posedge in[0]) begin
    if (count <= 4'd1) begin
      count <= #5 in[4:1];
      div   <= #5 1'b1;
    end else begin
      count <= #5 count - 4'd1;
      div   <= #5 1'b0;
    end
  end

  assign out[0] = div;
endmodule
