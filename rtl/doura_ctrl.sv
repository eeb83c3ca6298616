// ----------------------------------------------------------------------------
// doura_ctrl.sv   Doura loop control logic
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module doura_ctrl (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    input  logic        early,
    input  logic        dcc_q,
    input  logic        vwin_low,
    input  logic        vwin_high,
    output logic [5:0]  band,
    output logic [3:0]  p,
    output logic [1:0]  s,
    output logic [6:0]  code,
    output logic [2:0]  icp,
    output logic [5:0]  bbtrim,
    output logic [5:0]  trim,
    output logic [4:0]  dcc_os,
    output logic [1:0]  hold,
    output logic        dcc_az,
    output logic        dcc_clk,
    output logic        locked,
    output logic        lol,
    output logic        cal_fail,
    output logic        search_fail
);

    // ------------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------------

    localparam logic [3:0] ADDR_NINT     = 4'h0;
    localparam logic [3:0] ADDR_K        = 4'h1;
    localparam logic [3:0] ADDR_M        = 4'h2;
    localparam logic [3:0] ADDR_COMMIT   = 4'h3;
    localparam logic [3:0] ADDR_BAND     = 4'h4;
    localparam logic [3:0] ADDR_ICP      = 4'h5;
    localparam logic [3:0] ADDR_G        = 4'h6;
    localparam logic [3:0] ADDR_BBTRIM   = 4'h7;
    localparam logic [3:0] ADDR_WINDOW   = 4'h8;
    localparam logic [3:0] ADDR_HOLD     = 4'h9;
    localparam logic [3:0] ADDR_MODE     = 4'hA;
    localparam logic [3:0] ADDR_STATUS   = 4'hB;
    localparam logic [3:0] ADDR_RUN_NINT = 4'hC;
    localparam logic [3:0] ADDR_RUN_K    = 4'hD;
    localparam logic [3:0] ADDR_RUN_M    = 4'hE;
    localparam logic [3:0] ADDR_COUNT    = 4'hF;

    localparam logic [15:0] RESET_NINT   = 16'd20;
    localparam logic [15:0] RESET_K      = 16'd0;
    localparam logic [15:0] RESET_M      = 16'd1;
    localparam logic [5:0]  RESET_BAND   = 6'd32;
    localparam logic [2:0]  RESET_ICP    = 3'd3;
    localparam logic [14:0] RESET_G      = 15'd19456;   // 76.0 codes
    localparam logic [5:0]  RESET_BBTRIM = 6'd32;
    localparam logic [15:0] RESET_WINDOW = 16'd256;
    localparam logic [1:0]  RESET_HOLD   = 2'd2;        // vmid

    // Later blocks, held at mid-scale or idle
    localparam logic [5:0]  DCC_TRIM_MID = 6'd32;
    localparam logic [4:0]  DCC_OS_MID   = 5'd16;

    // ------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] ref_reset_sync;
    logic [1:0] div_reset_sync;
    logic       ref_rst_n;
    logic       div_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(negedge div_clk or negedge rst_n)
        if (!rst_n) div_reset_sync <= 2'b00;
        else        div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];
    assign div_rst_n = div_reset_sync[1];

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    function automatic logic [3:0] trailing_zeros(input logic [9:0] value);
        trailing_zeros = 4'd0;
        for (int i = 9; i >= 0; i--)
            if (value[i]) trailing_zeros = 4'(i);
    endfunction

    // round(g * a / m) with g in 7.8 fixed point, saturated to 7 bits.
    // The quotient never exceeds 128, so eight restoring steps are enough.
    function automatic logic [6:0] dtc_code(input logic [14:0] g_word,
                                            input logic [9:0]  residue,
                                            input logic [9:0]  modulus);
        logic [25:0] remainder;
        logic [25:0] divisor;
        logic [7:0]  quotient;

        remainder = 26'(g_word) * 26'(residue) + (26'(modulus) << 7);
        quotient  = 8'd0;
        for (int i = 7; i >= 0; i--) begin
            divisor = (26'(modulus) << 8) << i;
            if (remainder >= divisor) begin
                remainder   = remainder - divisor;
                quotient[i] = 1'b1;
            end
        end
        dtc_code = (quotient > 8'd127) ? 7'd127 : quotient[6:0];
    endfunction

    function automatic logic [15:0] gray_to_binary(input logic [15:0] gray);
        gray_to_binary[15] = gray[15];
        for (int i = 14; i >= 0; i--)
            gray_to_binary[i] = gray_to_binary[i + 1] ^ gray[i];
    endfunction

    // ------------------------------------------------------------------------
    // Staging and preset registers
    // ------------------------------------------------------------------------

    logic [15:0] stage_nint, stage_k, stage_m;
    logic [5:0]  preset_band;
    logic [2:0]  preset_icp;
    logic [14:0] preset_g;
    logic [5:0]  preset_bbtrim;
    logic [15:0] lock_window;
    logic [1:0]  hold_field;
    logic        commit_request;
    logic        entry_request;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            stage_nint    <= RESET_NINT;
            stage_k       <= RESET_K;
            stage_m       <= RESET_M;
            preset_band   <= RESET_BAND;
            preset_icp    <= RESET_ICP;
            preset_g      <= RESET_G;
            preset_bbtrim <= RESET_BBTRIM;
            lock_window   <= RESET_WINDOW;
            hold_field    <= RESET_HOLD;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_NINT:   stage_nint    <= reg_wdata;
                ADDR_K:      stage_k       <= reg_wdata;
                ADDR_M:      stage_m       <= reg_wdata;
                ADDR_BAND:   preset_band   <= reg_wdata[5:0];
                ADDR_ICP:    preset_icp    <= reg_wdata[2:0];
                ADDR_G:      preset_g      <= reg_wdata[14:0];
                ADDR_BBTRIM: preset_bbtrim <= reg_wdata[5:0];
                ADDR_WINDOW: lock_window   <= reg_wdata;
                ADDR_HOLD:   hold_field    <= reg_wdata[1:0];
                ADDR_MODE:   if (reg_wdata[0]) hold_field <= 2'd0;
                default: ;
            endcase
        end
    end

    assign commit_request = reg_we && (reg_addr == ADDR_COMMIT);
    assign entry_request  = reg_we && (reg_addr == ADDR_MODE) && reg_wdata[0];

    // ------------------------------------------------------------------------
    // Commit check, gcd reduction and publish
    // ------------------------------------------------------------------------

    typedef enum logic [1:0] {
        COMMIT_IDLE,
        COMMIT_GCD,
        COMMIT_DIVIDE
    } commit_state_t;

    commit_state_t commit_state;
    logic          commit_pending;
    logic          ratio_error;
    logic [4:0]    run_nint;
    logic [9:0]    run_k, run_m;
    logic [4:0]    work_nint;
    logic [9:0]    work_k, work_m;
    logic [9:0]    gcd_u, gcd_v;
    logic [3:0]    gcd_shift;
    logic [9:0]    divisor;
    logic [9:0]    quotient_k, quotient_m;
    logic [10:0]   remainder_k, remainder_m;
    logic [3:0]    divide_bit;
    logic          ratio_refused;
    logic          publish;

    // 25 + K/M above 25.6 is 5K > 3M
    assign ratio_refused = (stage_m == 16'd0) || (stage_m > 16'd1023) ||
                           (stage_k >= stage_m) ||
                           (stage_nint < 16'd20) || (stage_nint > 16'd25) ||
                           ((stage_nint == 16'd25) &&
                            (18'(stage_k) * 18'd5 > 18'(stage_m) * 18'd3));

    logic [9:0] gcd_difference;
    logic [10:0] next_remainder_k, next_remainder_m;

    assign gcd_difference   = (gcd_u > gcd_v) ? gcd_u - gcd_v : gcd_v - gcd_u;
    assign next_remainder_k = {remainder_k[9:0], work_k[divide_bit]};
    assign next_remainder_m = {remainder_m[9:0], work_m[divide_bit]};

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            commit_state   <= COMMIT_IDLE;
            commit_pending <= 1'b0;
            ratio_error    <= 1'b0;
            run_nint       <= RESET_NINT[4:0];
            run_k          <= RESET_K[9:0];
            run_m          <= RESET_M[9:0];
            work_nint      <= '0;
            work_k         <= '0;
            work_m         <= '0;
            gcd_u          <= '0;
            gcd_v          <= '0;
            gcd_shift      <= '0;
            divisor        <= '0;
            quotient_k     <= '0;
            quotient_m     <= '0;
            remainder_k    <= '0;
            remainder_m    <= '0;
            divide_bit     <= '0;
            publish        <= 1'b0;
        end else begin
            publish <= 1'b0;
            if (commit_request)
                commit_pending <= 1'b1;

            case (commit_state)
                COMMIT_IDLE:
                    if (commit_pending) begin
                        commit_pending <= commit_request;
                        if (ratio_refused) begin
                            ratio_error <= 1'b1;
                        end else if (stage_k == 16'd0) begin
                            ratio_error <= 1'b0;
                            run_nint    <= stage_nint[4:0];
                            run_k       <= 10'd0;
                            run_m       <= 10'd1;
                            publish     <= 1'b1;
                        end else begin
                            work_nint    <= stage_nint[4:0];
                            work_k       <= stage_k[9:0];
                            work_m       <= stage_m[9:0];
                            gcd_u        <= stage_k[9:0] >> trailing_zeros(stage_k[9:0]);
                            gcd_v        <= stage_m[9:0] >> trailing_zeros(stage_m[9:0]);
                            gcd_shift    <= (trailing_zeros(stage_k[9:0]) < trailing_zeros(stage_m[9:0]))
                                            ? trailing_zeros(stage_k[9:0])
                                            : trailing_zeros(stage_m[9:0]);
                            commit_state <= COMMIT_GCD;
                        end
                    end

                // Binary gcd on odd operands, one subtraction a cycle
                COMMIT_GCD:
                    if (gcd_u == gcd_v && gcd_u == 10'd1 && gcd_shift == 4'd0) begin
                        ratio_error  <= 1'b0;
                        run_nint     <= work_nint;
                        run_k        <= work_k;
                        run_m        <= work_m;
                        publish      <= 1'b1;
                        commit_state <= COMMIT_IDLE;
                    end else if (gcd_u == gcd_v) begin
                        divisor      <= gcd_u << gcd_shift;
                        quotient_k   <= '0;
                        quotient_m   <= '0;
                        remainder_k  <= '0;
                        remainder_m  <= '0;
                        divide_bit   <= 4'd9;
                        commit_state <= COMMIT_DIVIDE;
                    end else if (gcd_u > gcd_v) begin
                        gcd_u <= gcd_difference >> trailing_zeros(gcd_difference);
                    end else begin
                        gcd_v <= gcd_difference >> trailing_zeros(gcd_difference);
                    end

                // Restoring division of K and M by the gcd, MSB first
                COMMIT_DIVIDE: begin
                    if (next_remainder_k >= 11'(divisor)) begin
                        remainder_k             <= next_remainder_k - 11'(divisor);
                        quotient_k[divide_bit]  <= 1'b1;
                    end else begin
                        remainder_k             <= next_remainder_k;
                    end
                    if (next_remainder_m >= 11'(divisor)) begin
                        remainder_m             <= next_remainder_m - 11'(divisor);
                        quotient_m[divide_bit]  <= 1'b1;
                    end else begin
                        remainder_m             <= next_remainder_m;
                    end

                    if (divide_bit == 4'd0) begin
                        ratio_error  <= 1'b0;
                        run_nint     <= work_nint;
                        run_k        <= (next_remainder_k >= 11'(divisor)) ? quotient_k | 10'd1 : quotient_k;
                        run_m        <= (next_remainder_m >= 11'(divisor)) ? quotient_m | 10'd1 : quotient_m;
                        publish      <= 1'b1;
                        commit_state <= COMMIT_IDLE;
                    end else begin
                        divide_bit <= divide_bit - 4'd1;
                    end
                end

                default: commit_state <= COMMIT_IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Transfer to the div_clk domain
    // ------------------------------------------------------------------------

    // The bundle is loaded before the request toggles and stays still until
    // the acknowledge returns, so it crosses without its own synchronisers.
    logic        transfer_pending;
    logic        transfer_request;
    logic [1:0]  acknowledge_sync;
    logic        transfer_busy;
    logic [4:0]  bundle_nint;
    logic [9:0]  bundle_k, bundle_m;
    logic [14:0] bundle_g;

    assign transfer_busy = transfer_request != acknowledge_sync[1];

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            transfer_pending <= 1'b0;
            transfer_request <= 1'b0;
            bundle_nint      <= RESET_NINT[4:0];
            bundle_k         <= RESET_K[9:0];
            bundle_m         <= RESET_M[9:0];
            bundle_g         <= RESET_G;
        end else begin
            if (!transfer_busy && transfer_pending && !publish) begin
                bundle_nint      <= run_nint;
                bundle_k         <= run_k;
                bundle_m         <= run_m;
                bundle_g         <= preset_g;
                transfer_request <= ~transfer_request;
                transfer_pending <= 1'b0;
            end
            if (publish || entry_request)
                transfer_pending <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Accumulator on the falling edge of div_clk
    // ------------------------------------------------------------------------

    logic [1:0]  request_sync;
    logic        request_seen;
    logic [4:0]  div_nint;
    logic [9:0]  div_k, div_m;
    logic [14:0] div_g;
    logic [9:0]  residue;
    logic [10:0] residue_sum;
    logic        carry;
    logic [4:0]  modulus_n;

    assign residue_sum = 11'(residue) + 11'(div_k);
    assign carry       = residue_sum >= 11'(div_m);
    assign modulus_n   = div_nint + 5'(carry);

    always_ff @(negedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            request_sync <= 2'b00;
            request_seen <= 1'b0;
            div_nint     <= RESET_NINT[4:0];
            div_k        <= RESET_K[9:0];
            div_m        <= RESET_M[9:0];
            div_g        <= RESET_G;
            residue      <= '0;
            p            <= 4'(RESET_NINT / 3);
            s            <= 2'(RESET_NINT % 3);
            code         <= '0;
        end else begin
            request_sync <= {request_sync[0], transfer_request};

            if (request_sync[1] != request_seen) begin
                request_seen <= request_sync[1];
                div_nint     <= bundle_nint;
                div_k        <= bundle_k;
                div_m        <= bundle_m;
                div_g        <= bundle_g;
                residue      <= '0;
            end else begin
                code    <= dtc_code(div_g, residue, div_m);
                p       <= 4'(modulus_n / 5'd3);
                s       <= 2'(modulus_n % 5'd3);
                residue <= carry ? 10'(residue_sum - 11'(div_m)) : residue_sum[9:0];
            end
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) acknowledge_sync <= 2'b00;
        else            acknowledge_sync <= {acknowledge_sync[0], request_seen};

    // ------------------------------------------------------------------------
    // Lock detect
    // ------------------------------------------------------------------------

    logic [15:0] edge_count_gray;
    logic [15:0] edge_count_binary;
    logic [15:0] edge_gray_sync [2];
    logic [15:0] window_start;
    logic [15:0] window_count;
    logic [15:0] window_cycles;
    logic [15:0] count_difference;
    logic        settling;

    always_ff @(negedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            edge_count_binary <= '0;
            edge_count_gray   <= '0;
        end else begin
            edge_count_binary <= edge_count_binary + 16'd1;
            edge_count_gray   <= (edge_count_binary + 16'd1) ^ ((edge_count_binary + 16'd1) >> 1);
        end
    end

    logic [15:0] edge_count_now;
    assign edge_count_now   = gray_to_binary(edge_gray_sync[1]);
    assign count_difference = edge_count_now - window_start;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            edge_gray_sync[0] <= '0;
            edge_gray_sync[1] <= '0;
            window_start      <= '0;
            window_count      <= '0;
            window_cycles     <= '0;
            settling          <= 1'b0;
            locked            <= 1'b0;
            lol               <= 1'b0;
        end else begin
            edge_gray_sync[0] <= edge_count_gray;
            edge_gray_sync[1] <= edge_gray_sync[0];

            if (entry_request) begin
                settling      <= 1'b1;
                locked        <= 1'b0;
                lol           <= 1'b0;
                window_start  <= edge_count_now;
                window_cycles <= 16'd1;
            end else if (settling && lock_window != 16'd0) begin
                if (window_cycles >= lock_window) begin
                    window_count  <= count_difference;
                    window_start  <= edge_count_now;
                    window_cycles <= 16'd1;
                    if (count_difference == lock_window) begin
                        locked <= 1'b1;
                        lol    <= 1'b0;
                    end else if (count_difference > lock_window + 16'd1 ||
                                 count_difference + 16'd1 < lock_window) begin
                        locked <= 1'b0;
                        lol    <= 1'b1;
                    end
                end else begin
                    window_cycles <= window_cycles + 16'd1;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Status inputs
    // ------------------------------------------------------------------------

    logic [2:0] status_sync [2];

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            status_sync[0] <= '0;
            status_sync[1] <= '0;
        end else begin
            status_sync[0] <= {vwin_high, vwin_low, dcc_q};
            status_sync[1] <= status_sync[0];
        end

    // ------------------------------------------------------------------------
    // Outputs and read back
    // ------------------------------------------------------------------------

    assign band        = preset_band;
    assign icp         = preset_icp;
    assign bbtrim      = preset_bbtrim;
    assign hold        = hold_field;
    assign trim        = DCC_TRIM_MID;
    assign dcc_os      = DCC_OS_MID;
    assign dcc_az      = 1'b0;
    assign dcc_clk     = 1'b0;
    assign cal_fail    = 1'b0;
    assign search_fail = 1'b0;

    logic commit_busy;
    assign commit_busy = commit_pending || (commit_state != COMMIT_IDLE) ||
                         publish || transfer_pending || transfer_busy;

    always_comb begin
        case (reg_addr)
            ADDR_NINT:     reg_rdata = stage_nint;
            ADDR_K:        reg_rdata = stage_k;
            ADDR_M:        reg_rdata = stage_m;
            ADDR_COMMIT:   reg_rdata = {14'd0, commit_busy, ratio_error};
            ADDR_BAND:     reg_rdata = {10'd0, preset_band};
            ADDR_ICP:      reg_rdata = {13'd0, preset_icp};
            ADDR_G:        reg_rdata = {1'b0, preset_g};
            ADDR_BBTRIM:   reg_rdata = {10'd0, preset_bbtrim};
            ADDR_WINDOW:   reg_rdata = lock_window;
            ADDR_HOLD:     reg_rdata = {14'd0, hold_field};
            ADDR_MODE:     reg_rdata = {15'd0, settling};
            ADDR_STATUS:   reg_rdata = {7'd0, status_sync[1], search_fail, cal_fail,
                                        lol, locked, commit_busy, ratio_error};
            ADDR_RUN_NINT: reg_rdata = {11'd0, run_nint};
            ADDR_RUN_K:    reg_rdata = {6'd0, run_k};
            ADDR_RUN_M:    reg_rdata = {6'd0, run_m};
            ADDR_COUNT:    reg_rdata = window_count;
            default:       reg_rdata = '0;
        endcase
    end

endmodule
