// ----------------------------------------------------------------------------
// divider_seq.sv   Ratio and DTC code words for the divider bench
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module divider_seq #(
    // largest code the logic writes at the corner, set by the deck
    parameter int CODE_TOP = 127
) (
    input  logic       div_clk,
    output logic [3:0] p,
    output logic [1:0] s,
    output logic [6:0] code
);

    localparam int RATIOS = 26;
    localparam int CODES  = 24;

    // One cycle through every step of one and of two between 19 and 26,
    // up and down, so any 27 intervals in a row hold all 26 steps.
    function automatic logic [4:0] ratio_at(input int index);
        case (index)
             0: ratio_at = 5'd25;
             1: ratio_at = 5'd26;
             2: ratio_at = 5'd25;
             3: ratio_at = 5'd24;
             4: ratio_at = 5'd26;
             5: ratio_at = 5'd24;
             6: ratio_at = 5'd25;
             7: ratio_at = 5'd23;
             8: ratio_at = 5'd24;
             9: ratio_at = 5'd23;
            10: ratio_at = 5'd22;
            11: ratio_at = 5'd24;
            12: ratio_at = 5'd22;
            13: ratio_at = 5'd23;
            14: ratio_at = 5'd21;
            15: ratio_at = 5'd22;
            16: ratio_at = 5'd21;
            17: ratio_at = 5'd20;
            18: ratio_at = 5'd22;
            19: ratio_at = 5'd20;
            20: ratio_at = 5'd21;
            21: ratio_at = 5'd19;
            22: ratio_at = 5'd20;
            23: ratio_at = 5'd19;
            24: ratio_at = 5'd21;
            default: ratio_at = 5'd23;
        endcase
    endfunction

    // Codes from 64 up are squeezed into 64 to CODE_TOP, so the table's top
    // is the largest code of the corner, and 63 to 64 still turns every bit.
    function automatic logic [6:0] fit(input int raw);
        fit = (raw < 64) ? 7'(raw) : 7'(64 + ((raw - 64) * (CODE_TOP - 64) + 31) / 63);
    endfunction

    // Each code is held for three edges, so the middle edge is a steady
    // reference and the last one sees the change to the next code.
    function automatic logic [6:0] code_at(input int index);
        case (index / 3)
            0: code_at = fit(127);
            1: code_at = fit(0);
            2: code_at = fit(127);
            3: code_at = fit(64);
            4: code_at = fit(127);
            5: code_at = fit(96);
            6: code_at = fit(120);
            default: code_at = fit(63);
        endcase
    endfunction

    int ratio_index = 0;
    int code_index  = 0;
    logic [4:0] ratio;

    // the logic writes its words on the falling edge of div_clk
    always @(negedge div_clk) begin
        ratio_index <= (ratio_index + 1) % RATIOS;
        code_index  <= (code_index + 1) % CODES;
    end

    assign ratio = ratio_at(ratio_index);
    assign p     = 4'(ratio / 5'd3);
    assign s     = 2'(ratio % 5'd3);
    assign code  = code_at(code_index);

endmodule
