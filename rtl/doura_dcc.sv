// ----------------------------------------------------------------------------
// doura_dcc.sv   Duty-cycle corrector sequence
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module doura_dcc #(
    parameter int SLOT_CYCLES = 32
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dcc_q,
    output logic [5:0] trim,
    output logic [4:0] dcc_os,
    output logic       dcc_az,
    output logic       dcc_clk,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [5:0] TRIM_MID    = 6'd32;
    localparam logic [4:0] OS_MID      = 5'd16;

    // Decision slot in reference cycles. The slot counter wraps by itself, so
    // SLOT_CYCLES must be a power of two.
    localparam int         SLOT_BITS   = $clog2(SLOT_CYCLES);
    localparam logic [SLOT_BITS-1:0] STROBE_SLOT = SLOT_BITS'(SLOT_CYCLES - 4);
    localparam logic [SLOT_BITS-1:0] DECIDE_SLOT = SLOT_BITS'(SLOT_CYCLES - 1);

    typedef enum logic [1:0] {
        DCC_IDLE   = 2'd0,
        DCC_ZERO   = 2'd1,
        DCC_SEARCH = 2'd2,
        DCC_TRACK  = 2'd3
    } dcc_state_t;

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       local_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign local_rst_n = reset_sync[1];

    logic [2:0] start_sync;
    logic [1:0] q_sync;
    logic       start_level;
    logic       start_rise;
    logic       q_now;

    always_ff @(posedge ref_clk or negedge local_rst_n)
        if (!local_rst_n) begin
            start_sync <= 3'b000;
            q_sync     <= 2'b00;
        end else begin
            start_sync <= {start_sync[1:0], start};
            q_sync     <= {q_sync[0], dcc_q};
        end

    assign start_level = start_sync[1];
    assign start_rise  = start_sync[1] && !start_sync[2];
    assign q_now       = q_sync[1];

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    dcc_state_t state;
    logic [SLOT_BITS-1:0] slot;
    logic [2:0] bit_index;
    logic       last_q;
    logic       have_last;
    logic       decide;

    assign decide = slot == DECIDE_SLOT;

    always_ff @(posedge ref_clk or negedge local_rst_n) begin
        if (!local_rst_n) begin
            state     <= DCC_IDLE;
            slot      <= '0;
            bit_index <= '0;
            last_q    <= 1'b0;
            have_last <= 1'b0;
            trim      <= TRIM_MID;
            dcc_os    <= OS_MID;
            dcc_az    <= 1'b0;
            dcc_clk   <= 1'b0;
            done      <= 1'b0;
        end else if (!start_level) begin
            state   <= DCC_IDLE;
            slot    <= '0;
            dcc_az  <= 1'b0;
            dcc_clk <= 1'b0;
            done    <= 1'b0;
        end else if (start_rise) begin
            state     <= DCC_ZERO;
            slot      <= '0;
            bit_index <= 3'd4;
            dcc_os    <= OS_MID;
            dcc_az    <= 1'b1;
            dcc_clk   <= 1'b0;
            done      <= 1'b0;
        end else if (state != DCC_IDLE) begin
            slot    <= slot + 1'b1;
            dcc_clk <= slot == STROBE_SLOT - 1'b1;

            // q = 1 means avg sits above ref plus the threshold, so a trial
            // bit is dropped on q = 1 in both searches
            if (decide) begin
                case (state)
                    DCC_ZERO: begin
                        if (q_now)
                            dcc_os[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state     <= DCC_SEARCH;
                            bit_index <= 3'd5;
                            trim      <= TRIM_MID;
                            dcc_az    <= 1'b0;
                        end else begin
                            bit_index             <= bit_index - 3'd1;
                            dcc_os[bit_index - 1] <= 1'b1;
                        end
                    end

                    DCC_SEARCH: begin
                        if (q_now)
                            trim[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state     <= DCC_TRACK;
                            have_last <= 1'b0;
                            done      <= 1'b1;
                        end else begin
                            bit_index           <= bit_index - 3'd1;
                            trim[bit_index - 1] <= 1'b1;
                        end
                    end

                    default: begin
                        if (have_last && q_now == last_q) begin
                            have_last <= 1'b0;
                            if (q_now && trim != 6'd0)
                                trim <= trim - 6'd1;
                            else if (!q_now && trim != 6'd63)
                                trim <= trim + 6'd1;
                        end else begin
                            have_last <= 1'b1;
                            last_q    <= q_now;
                        end
                    end
                endcase
            end
        end
    end

endmodule
