// ----------------------------------------------------------------------------
// pfd_model.v   Behavioural tri-state PFD
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// in = {fb, ref}; out = {dnb, dn, upb, up}
module pfd_model(input wire [1:0] in, output wire [3:0] out);
  reg  up = 1'b0;
  reg  dn = 1'b0;
  reg  reset = 1'b0;
  wire both = up & dn;

  // 40 ps reset delay against the dead zone, one delayed assignment an edge
  always @(posedge both) reset <= #40 1'b1;
  always @(negedge both) reset <= #40 1'b0;

  always @(posedge in[0] or posedge reset)
    if (reset) up <= 1'b0;
    else       up <= 1'b1;

  always @(posedge in[1] or posedge reset)
    if (reset) dn <= 1'b0;
    else       dn <= 1'b1;

  assign out = {~dn, dn, ~up, up};
endmodule
