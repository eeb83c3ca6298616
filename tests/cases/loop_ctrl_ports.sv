// ----------------------------------------------------------------------------
// loop_ctrl_ports.sv   Wrapper header with a late output, for port parsing
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module loop_ctrl (
    input  logic       ref_clk,
    input  logic       div_clk,   // retimed divider output
    input  logic       rst_n,
    input  logic       early,
    output logic [3:0] p,
    output logic [1:0] code,
    output logic       locked,
    output logic       slow_hold
);
endmodule
