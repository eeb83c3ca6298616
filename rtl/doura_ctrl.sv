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
    output logic [3:0]  icp,
    output logic [5:0]  bbtrim,
    output logic [5:0]  trim,
    output logic [4:0]  dcc_os,
    output logic [1:0]  hold,
    output logic        slow_hold,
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

    localparam logic [3:0] ADDR_NINT    = 4'h0;
    localparam logic [3:0] ADDR_K       = 4'h1;
    localparam logic [3:0] ADDR_M       = 4'h2;
    localparam logic [3:0] ADDR_COMMIT  = 4'h3;
    localparam logic [3:0] ADDR_BAND    = 4'h4;
    localparam logic [3:0] ADDR_ICP     = 4'h5;
    localparam logic [3:0] ADDR_G       = 4'h6;
    localparam logic [3:0] ADDR_BBTRIM  = 4'h7;
    localparam logic [3:0] ADDR_WINDOW  = 4'h8;
    localparam logic [3:0] ADDR_HOLD    = 4'h9;
    localparam logic [3:0] ADDR_MODE    = 4'hA;
    localparam logic [3:0] ADDR_STATUS  = 4'hB;
    localparam logic [3:0] ADDR_TARGET  = 4'hC;
    localparam logic [3:0] ADDR_KVCO    = 4'hD;
    localparam logic [3:0] ADDR_COUNT   = 4'hE;
    localparam logic [3:0] ADDR_MEASURE = 4'hF;

    localparam logic [15:0] RESET_NINT   = 16'd20;
    localparam logic [15:0] RESET_K      = 16'd0;
    localparam logic [15:0] RESET_M      = 16'd1;
    localparam logic [5:0]  RESET_BAND   = 6'd32;
    localparam logic [3:0]  RESET_ICP    = 4'd3;
    localparam logic [14:0] RESET_G      = 15'd19456;   // 76.0 codes
    localparam logic [5:0]  RESET_BBTRIM = 6'd32;
    localparam logic [15:0] RESET_WINDOW = 16'd256;
    localparam logic [1:0]  RESET_HOLD   = 2'd2;
    localparam logic [11:0] RESET_TARGET = 12'd119;

    localparam logic [1:0]  HOLD_RELEASED = 2'd0;
    localparam logic [1:0]  HOLD_VML      = 2'd1;
    localparam logic [1:0]  HOLD_VMID     = 2'd2;
    localparam logic [1:0]  HOLD_VMH      = 2'd3;

    // ------------------------------------------------------------------------
    // Sequencer and loop constants
    // ------------------------------------------------------------------------

    // Step lengths in reference cycles
    localparam int BIAS_CYCLES    = 64;
    localparam int SEARCH_SETTLE  = 8;
    localparam int SEARCH_WINDOW  = 128;
    localparam int KVCO_SETTLE    = 16;
    localparam int KVCO_WINDOW    = 512;
    localparam int REHOLD_CYCLES  = 64;
    localparam int SETTLE_WINDOWS = 8;
    localparam int CENTRE_LIMIT   = 2048;
    localparam int CAL_LIMIT      = 8192;
    localparam int FLAG_GUARD     = 16;
    localparam int LEAVE_GUARD    = 8;

    // LMS steps in G LSBs (7.8 fixed point) and gear changes in updates
    localparam logic [14:0] STEP_COARSE    = 15'd64;    // 2^-2
    localparam logic [14:0] STEP_MEDIUM    = 15'd16;    // 2^-4
    localparam logic [14:0] STEP_FINE      = 15'd4;     // 2^-6
    localparam int          MEDIUM_UPDATES = 256;
    localparam int          FINE_UPDATES   = 384;
    localparam logic [14:0] G_TOP          = 15'h7FFF;

    // Centring converges on four reversals within this many div_clk cycles
    localparam int REVERSAL_SPAN = 64;

    typedef enum logic [3:0] {
        SEQ_WAIT        = 4'd0,
        SEQ_BIAS        = 4'd1,
        SEQ_SEARCH      = 4'd2,
        SEQ_KVCO        = 4'd3,
        SEQ_SETTLE      = 4'd4,
        SEQ_CENTRE      = 4'd5,
        SEQ_CALIBRATE   = 4'd6,
        SEQ_LOCKED      = 4'd7,
        SEQ_SEARCH_FAIL = 4'd8,
        SEQ_CAL_FAIL    = 4'd9
    } sequencer_state_t;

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

    // g * f with g in 7.8 fixed point and f = a / m in 0.16, plus a carried
    // fraction in the 8 bits below the code's LSB. The code is bits 30:24,
    // and the sum never reaches 129 codes.
    function automatic logic [31:0] dtc_product(input logic [14:0] g_word,
                                                input logic [15:0] fraction,
                                                input logic [7:0]  carried);
        dtc_product = 32'(g_word) * 32'(fraction) + {8'd0, carried, 16'd0};
    endfunction

    function automatic logic [15:0] gray_to_binary(input logic [15:0] gray);
        gray_to_binary[15] = gray[15];
        for (int i = 14; i >= 0; i--)
            gray_to_binary[i] = gray_to_binary[i + 1] ^ gray[i];
    endfunction

    // Pattern calibration when 16 min(K, M - K) < M
    function automatic logic near_integer(input logic [9:0] numerator,
                                          input logic [9:0] modulus);
        logic [9:0] complement;
        logic [9:0] shorter;

        complement   = modulus - numerator;
        shorter      = (numerator < complement) ? numerator : complement;
        near_integer = (numerator != 10'd0) && ((14'(shorter) << 4) < 14'(modulus));
    endfunction

    function automatic logic [15:0] distance_to_128(input logic [15:0] count);
        distance_to_128 = (count > 16'd128) ? count - 16'd128 : 16'd128 - count;
    endfunction

    // ------------------------------------------------------------------------
    // Staging and preset registers
    // ------------------------------------------------------------------------

    logic [15:0] stage_nint, stage_k, stage_m;
    logic [5:0]  preset_band;
    logic [3:0]  preset_icp;
    logic [14:0] preset_g;
    logic [5:0]  preset_bbtrim;
    logic [15:0] lock_window;
    logic [1:0]  hold_field;
    logic [11:0] gain_target;
    logic        keep_slow;
    logic        dcc_off;
    logic        commit_request;
    logic        entry_request;
    logic        start_request;
    logic        status_read;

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
            gain_target   <= RESET_TARGET;
            keep_slow     <= 1'b0;
            dcc_off       <= 1'b0;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_NINT:   stage_nint    <= reg_wdata;
                ADDR_K:      stage_k       <= reg_wdata;
                ADDR_M:      stage_m       <= reg_wdata;
                ADDR_BAND:   preset_band   <= reg_wdata[5:0];
                ADDR_ICP:    preset_icp    <= reg_wdata[3:0];
                ADDR_G:      preset_g      <= reg_wdata[14:0];
                ADDR_BBTRIM: preset_bbtrim <= reg_wdata[5:0];
                ADDR_WINDOW: lock_window   <= reg_wdata;
                ADDR_HOLD:   hold_field    <= reg_wdata[1:0];
                ADDR_MODE: begin
                    keep_slow <= reg_wdata[2];
                    dcc_off   <= reg_wdata[3];
                end
                ADDR_TARGET: gain_target   <= reg_wdata[11:0];
                default: ;
            endcase
        end
    end

    assign commit_request = reg_we && (reg_addr == ADDR_COMMIT);
    assign start_request  = reg_we && (reg_addr == ADDR_MODE) && reg_wdata[1];
    assign entry_request  = reg_we && (reg_addr == ADDR_MODE) && reg_wdata[0] && !reg_wdata[1];
    assign status_read    = !reg_we && (reg_addr == ADDR_STATUS);

    // ------------------------------------------------------------------------
    // Commit check, gcd reduction and publish
    // ------------------------------------------------------------------------

    typedef enum logic [1:0] {
        COMMIT_IDLE,
        COMMIT_GCD,
        COMMIT_DIVIDE,
        COMMIT_FRACTION
    } commit_state_t;

    commit_state_t commit_state;
    logic          commit_pending;
    logic          ratio_error;
    logic [4:0]    run_nint;
    logic [9:0]    run_k, run_m;
    logic [15:0]   run_fraction;
    logic [9:0]    run_rest;
    logic [4:0]    work_nint;
    logic [9:0]    work_k, work_m;
    logic [9:0]    gcd_u, gcd_v;
    logic [3:0]    gcd_shift;
    logic [9:0]    divisor;
    logic [9:0]    quotient_k, quotient_m;
    logic [10:0]   remainder_k, remainder_m;
    logic [3:0]    divide_bit;
    logic [15:0]   fraction;
    logic [9:0]    fraction_rest;
    logic [3:0]    fraction_digit;
    logic [9:0]    fraction_next;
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

    // Four restoring steps of K / M a cycle
    always_comb begin
        logic [10:0] doubled;

        fraction_next = fraction_rest;
        for (int i = 3; i >= 0; i--) begin
            doubled = {fraction_next, 1'b0};
            fraction_digit[i] = doubled >= 11'(work_m);
            fraction_next     = fraction_digit[i] ? 10'(doubled - 11'(work_m)) : doubled[9:0];
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            commit_state   <= COMMIT_IDLE;
            commit_pending <= 1'b0;
            ratio_error    <= 1'b0;
            run_nint       <= RESET_NINT[4:0];
            run_k          <= RESET_K[9:0];
            run_m          <= RESET_M[9:0];
            run_fraction   <= '0;
            run_rest       <= '0;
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
            fraction       <= '0;
            fraction_rest  <= '0;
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
                            ratio_error  <= 1'b0;
                            run_nint     <= stage_nint[4:0];
                            run_k        <= 10'd0;
                            run_m        <= 10'd1;
                            run_fraction <= 16'd0;
                            run_rest     <= 10'd0;
                            publish      <= 1'b1;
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
                        fraction      <= '0;
                        fraction_rest <= work_k;
                        divide_bit    <= 4'd3;
                        commit_state  <= COMMIT_FRACTION;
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
                        work_k        <= (next_remainder_k >= 11'(divisor)) ? quotient_k | 10'd1 : quotient_k;
                        work_m        <= (next_remainder_m >= 11'(divisor)) ? quotient_m | 10'd1 : quotient_m;
                        fraction      <= '0;
                        fraction_rest <= (next_remainder_k >= 11'(divisor)) ? quotient_k | 10'd1 : quotient_k;
                        divide_bit    <= 4'd3;
                        commit_state  <= COMMIT_FRACTION;
                    end else begin
                        divide_bit <= divide_bit - 4'd1;
                    end
                end

                // K / M as a 0.16 binary fraction and its remainder, so that
                // div_clk needs no division
                COMMIT_FRACTION: begin
                    fraction      <= {fraction[11:0], fraction_digit};
                    fraction_rest <= fraction_next;

                    if (divide_bit == 4'd0) begin
                        ratio_error  <= 1'b0;
                        run_nint     <= work_nint;
                        run_k        <= work_k;
                        run_m        <= work_m;
                        run_fraction <= {fraction[11:0], fraction_digit};
                        run_rest     <= fraction_next;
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

    logic ratio_near;
    assign ratio_near = near_integer(run_k, run_m);

    // ------------------------------------------------------------------------
    // Transfer to the div_clk domain
    // ------------------------------------------------------------------------

    // The bundle is loaded before the request toggles and stays still until
    // the acknowledge returns, so it crosses without its own synchronisers.
    // G goes with it only while waiting or on a start, entry or new search,
    // so a commit in lock keeps the calibrated G.
    sequencer_state_t state;
    logic        load_pulse;
    logic        transfer_pending;
    logic        transfer_with_g;
    logic        transfer_request;
    logic [1:0]  acknowledge_sync;
    logic        transfer_busy;
    logic [4:0]  bundle_nint;
    logic [9:0]  bundle_k, bundle_m;
    logic [15:0] bundle_fraction;
    logic [9:0]  bundle_rest;
    logic [14:0] bundle_g;
    logic        bundle_load_g;

    assign transfer_busy = transfer_request != acknowledge_sync[1];

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            transfer_pending <= 1'b0;
            transfer_with_g  <= 1'b0;
            transfer_request <= 1'b0;
            bundle_nint      <= RESET_NINT[4:0];
            bundle_k         <= RESET_K[9:0];
            bundle_m         <= RESET_M[9:0];
            bundle_fraction  <= '0;
            bundle_rest      <= '0;
            bundle_g         <= RESET_G;
            bundle_load_g    <= 1'b0;
        end else begin
            if (!transfer_busy && transfer_pending && !publish && !load_pulse) begin
                bundle_nint      <= run_nint;
                bundle_k         <= run_k;
                bundle_m         <= run_m;
                bundle_fraction  <= run_fraction;
                bundle_rest      <= run_rest;
                bundle_g         <= preset_g;
                bundle_load_g    <= transfer_with_g;
                transfer_request <= ~transfer_request;
                transfer_pending <= 1'b0;
                transfer_with_g  <= 1'b0;
            end
            if (publish || load_pulse)
                transfer_pending <= 1'b1;
            if (load_pulse || (publish && state == SEQ_WAIT))
                transfer_with_g <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Controls to the div_clk domain
    // ------------------------------------------------------------------------

    // Levels driven from flops and quasi-static preset words, two flops each
    logic       centre_on;
    logic       lms_on;
    logic [1:0] centre_sync;
    logic [1:0] lms_sync;
    logic [5:0] trim_preset_sync [2];
    logic       centre_run;
    logic       lms_run;

    always_ff @(negedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            centre_sync         <= 2'b00;
            lms_sync            <= 2'b00;
            trim_preset_sync[0] <= RESET_BBTRIM;
            trim_preset_sync[1] <= RESET_BBTRIM;
        end else begin
            centre_sync         <= {centre_sync[0], centre_on};
            lms_sync            <= {lms_sync[0], lms_on};
            trim_preset_sync[0] <= preset_bbtrim;
            trim_preset_sync[1] <= trim_preset_sync[0];
        end

    assign centre_run = centre_sync[1];
    assign lms_run    = lms_sync[1];

    // ------------------------------------------------------------------------
    // Accumulator and near-integer pattern on the falling edge of div_clk
    // ------------------------------------------------------------------------

    logic [1:0]  request_sync;
    logic        request_seen;
    logic        div_load;
    logic [4:0]  div_nint;
    logic [9:0]  div_k, div_m;
    logic [15:0] div_fraction;
    logic [9:0]  div_rest;
    logic [14:0] div_g;
    logic [9:0]  residue;
    logic [10:0] residue_sum;
    logic        carry;
    logic [4:0]  modulus_n;

    // The residue over M as a 0.16 fraction, floor(a 2^16 / M), kept exact
    // by its own remainder and wrapping with the residue's carry
    logic [15:0] phase;
    logic [9:0]  phase_rest;
    logic [10:0] phase_rest_sum;
    logic        phase_carry;

    logic        ratio_load;

    assign div_load    = request_sync[1] != request_seen;
    assign ratio_load  = div_load && (bundle_nint != div_nint || bundle_k != div_k ||
                                      bundle_m != div_m);
    assign residue_sum = 11'(residue) + 11'(div_k);
    assign carry       = residue_sum >= 11'(div_m);
    assign modulus_n   = div_nint + 5'(carry);

    assign phase_rest_sum = 11'(phase_rest) + 11'(div_rest);
    assign phase_carry    = phase_rest_sum >= 11'(div_m);

    // Pattern: counts N_c - 1 and N_c + 1 alternate with the residue held at
    // zero, and the edge that closes N_c - 1 carries the dithered G.
    logic        div_near;
    logic [4:0]  pattern_centre;
    logic        pattern_active;
    logic        pattern_low;
    logic        pattern_enter;
    logic        pattern_leave;
    logic        pattern_step;
    logic        step_low;
    logic [7:0]  dither;
    logic [8:0]  dither_sum;
    logic [6:0]  pattern_code;

    assign div_near       = near_integer(div_k, div_m);
    assign pattern_centre = div_nint + 5'({div_k, 1'b0} > 11'(div_m));
    assign pattern_enter  = !pattern_active && lms_run && div_near && residue == 10'd0;
    assign pattern_leave  = pattern_active && pattern_low && !(lms_run && div_near);
    assign pattern_step   = pattern_enter || (pattern_active && !pattern_leave);
    assign step_low       = pattern_enter || pattern_low;
    assign dither_sum     = {1'b0, dither} + {1'b0, div_g[7:0]};
    assign pattern_code   = (div_g[14:8] == 7'd127) ? 7'd127 : div_g[14:8] + 7'(dither_sum[8]);

    // Code rounding. While the LMS calibrates, the remainder of each code is
    // carried to the next, so the mean code is G a / M. A short residue cycle
    // otherwise leaves a band of G about two codes wide at M = 2 in which every
    // code is the same, and the LMS cannot see where G lies in it. Once G has
    // settled the codes are rounded again, which keeps the lock point's
    // pattern within half a code.
    logic        code_dither;
    logic [7:0]  code_rest;
    logic [31:0] code_product;

    assign code_product = dtc_product(div_g, phase, code_dither ? code_rest : 8'h80);

    // Word of the next step, with the regressor of its code
    logic [4:0] next_count;
    logic [6:0] next_code;
    logic       next_up;
    logic       next_eligible;

    always_comb begin
        if (pattern_step) begin
            next_count    = step_low ? pattern_centre - 5'd1 : pattern_centre + 5'd1;
            next_code     = step_low ? 7'd0 : pattern_code;
            next_up       = !step_low;
            next_eligible = 1'b1;
        end else begin
            next_count    = modulus_n;
            next_code     = code_product[31] ? 7'd127 : code_product[30:24];
            next_up       = {residue, 1'b0} > 11'(div_m) - 11'd1;
            next_eligible = !div_near && ({residue, 1'b0} != 11'(div_m) - 11'd1);
        end
    end

    // code_* describe the code on the DTC now, pair_* the edge that early
    // reports at the next falling edge, so e[n] meets its own residue.
    logic code_up, code_eligible;
    logic early_sample, pair_up, pair_eligible;

    always_ff @(negedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            request_sync   <= 2'b00;
            request_seen   <= 1'b0;
            div_nint       <= RESET_NINT[4:0];
            div_k          <= RESET_K[9:0];
            div_m          <= RESET_M[9:0];
            div_fraction   <= '0;
            div_rest       <= '0;
            residue        <= '0;
            phase          <= '0;
            phase_rest     <= '0;
            p              <= 4'(RESET_NINT / 3);
            s              <= 2'(RESET_NINT % 3);
            code           <= '0;
            pattern_active <= 1'b0;
            pattern_low    <= 1'b0;
            dither         <= '0;
            code_up        <= 1'b0;
            code_eligible  <= 1'b0;
            early_sample   <= 1'b0;
            pair_up        <= 1'b0;
            pair_eligible  <= 1'b0;
            code_rest      <= 8'h80;
        end else begin
            request_sync  <= {request_sync[0], transfer_request};
            early_sample  <= early;
            pair_up       <= code_up;
            pair_eligible <= code_eligible;

            if (div_load)
                request_seen   <= request_sync[1];

            // A load that brings the same ratio (a preset entry, a new G)
            // leaves the accumulator running, so the divided edge keeps its phase.
            if (ratio_load) begin
                div_nint       <= bundle_nint;
                div_k          <= bundle_k;
                div_m          <= bundle_m;
                div_fraction   <= bundle_fraction;
                div_rest       <= bundle_rest;
                residue        <= '0;
                phase          <= '0;
                phase_rest     <= '0;
                pattern_active <= 1'b0;
                pattern_low    <= 1'b0;
                dither         <= '0;
                code_eligible  <= 1'b0;
                code_rest      <= 8'h80;
            end else begin
                code          <= next_code;
                p             <= 4'(next_count / 5'd3);
                s             <= 2'(next_count % 5'd3);
                code_up       <= next_up;
                code_eligible <= next_eligible;

                if (pattern_step) begin
                    pattern_active <= 1'b1;
                    pattern_low    <= !step_low;
                    if (!step_low)
                        dither <= dither_sum[7:0];
                end else begin
                    pattern_active <= 1'b0;
                    code_rest      <= code_dither ? code_product[23:16] : 8'h80;
                    residue        <= carry ? 10'(residue_sum - 11'(div_m)) : residue_sum[9:0];
                    phase          <= phase + div_fraction + 16'(phase_carry);
                    phase_rest     <= phase_carry ? 10'(phase_rest_sum - 11'(div_m))
                                                  : phase_rest_sum[9:0];
                end
            end
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) acknowledge_sync <= 2'b00;
        else            acknowledge_sync <= {acknowledge_sync[0], request_seen};

    // ------------------------------------------------------------------------
    // Sign-sign LMS on G
    // ------------------------------------------------------------------------

    logic [8:0]        update_count;
    logic [5:0]        block_count;
    logic signed [7:0] block_net;
    logic signed [7:0] block_net_next;
    logic signed [7:0] previous_net;
    logic              previous_valid;
    logic              lms_settled;
    logic              lms_railed;
    logic [14:0]       g_step;
    logic [15:0]       g_raised;
    logic [14:0]       g_next;
    logic              g_increase;

    assign code_dither    = lms_run && !lms_settled;
    assign g_step         = (update_count < 9'(MEDIUM_UPDATES)) ? STEP_COARSE :
                            (update_count < 9'(FINE_UPDATES))   ? STEP_MEDIUM : STEP_FINE;
    assign g_increase     = early_sample == pair_up;
    assign g_raised       = 16'(div_g) + 16'(g_step);
    assign g_next         = g_increase ? ((g_raised > 16'(G_TOP)) ? G_TOP : g_raised[14:0])
                                       : ((div_g < g_step) ? 15'd0 : div_g - g_step);
    assign block_net_next = g_increase ? block_net + 8'sd1 : block_net - 8'sd1;

    // Settled: at the fine step, the net change over a block of 64 updates
    // has the other sign from the block before, or either is zero.
    always_ff @(negedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_g          <= RESET_G;
            update_count   <= '0;
            block_count    <= '0;
            block_net      <= '0;
            previous_net   <= '0;
            previous_valid <= 1'b0;
            lms_settled    <= 1'b0;
            lms_railed     <= 1'b0;
        end else if (div_load) begin
            if (bundle_load_g)
                div_g <= bundle_g;
        end else if (!lms_run) begin
            update_count   <= '0;
            block_count    <= '0;
            block_net      <= '0;
            previous_net   <= '0;
            previous_valid <= 1'b0;
            lms_settled    <= 1'b0;
            lms_railed     <= 1'b0;
        end else if (pair_eligible) begin
            div_g <= g_next;
            if (g_next == 15'd0 || g_next == G_TOP)
                lms_railed <= 1'b1;

            if (update_count < 9'(FINE_UPDATES)) begin
                update_count <= update_count + 9'd1;
            end else if (block_count == 6'd63) begin
                if (previous_valid && (previous_net == 8'sd0 || block_net_next == 8'sd0 ||
                                       previous_net[7] != block_net_next[7]))
                    lms_settled <= 1'b1;
                previous_net   <= block_net_next;
                previous_valid <= 1'b1;
                block_net      <= '0;
                block_count    <= '0;
            end else begin
                block_net   <= block_net_next;
                block_count <= block_count + 6'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Centring of the sampler threshold
    // ------------------------------------------------------------------------

    // A higher code delays the sampler's ref, so early = 1 steps the code down
    logic [6:0] reversal_age [3];
    logic [6:0] aged [3];
    logic       last_up;
    logic       have_direction;
    logic       centred;
    logic       step_up;
    logic       trim_on_rail;
    logic       trim_at_rail;
    logic       trim_railed;

    assign step_up      = !early_sample;
    assign trim_on_rail = bbtrim == 6'd0 || bbtrim == 6'd63;

    // Centring skips edges picked by a 13-bit LFSR (period 8191, a prime, so
    // no residue cycle shares it): one in eight on average, and one in two
    // once G has settled. Stepping on every edge gives a fixed limit cycle
    // (three steps up, three down) that a residue cycle of 2, 3 or 6 edges
    // reads as a gain error, so the LMS drifts across the band of G that
    // rounding hides. The tracking LMS in lock needs the stronger skip.
    logic [12:0] step_sequence;
    logic        step_taken;

    assign step_taken = lms_settled ? step_sequence[0] : step_sequence[2:0] != 3'd0;

    always_ff @(negedge div_clk or negedge div_rst_n)
        if (!div_rst_n) step_sequence <= 13'd1;
        else            step_sequence <= {step_sequence[11:0],
                                          step_sequence[12] ^ step_sequence[3] ^
                                          step_sequence[2] ^ step_sequence[0]};

    always_comb
        for (int i = 0; i < 3; i++)
            aged[i] = (reversal_age[i] == 7'd127) ? 7'd127 : reversal_age[i] + 7'd1;

    always_ff @(negedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            bbtrim          <= RESET_BBTRIM;
            last_up         <= 1'b0;
            have_direction  <= 1'b0;
            centred         <= 1'b0;
            trim_at_rail    <= 1'b0;
            trim_railed     <= 1'b0;
            reversal_age[0] <= 7'd127;
            reversal_age[1] <= 7'd127;
            reversal_age[2] <= 7'd127;
        end else if (!centre_run) begin
            bbtrim          <= trim_preset_sync[1];
            have_direction  <= 1'b0;
            centred         <= 1'b0;
            trim_at_rail    <= 1'b0;
            trim_railed     <= 1'b0;
            reversal_age[0] <= 7'd127;
            reversal_age[1] <= 7'd127;
            reversal_age[2] <= 7'd127;
        end else begin
            // A trim that leaves its rail for one edge holds trim_railed low
            // for two, so the ref_clk side cannot miss the departure.
            trim_at_rail <= trim_on_rail;
            trim_railed  <= trim_on_rail && trim_at_rail;

            if (step_taken) begin
                if (step_up && bbtrim != 6'd63)
                    bbtrim <= bbtrim + 6'd1;
                else if (!step_up && bbtrim != 6'd0)
                    bbtrim <= bbtrim - 6'd1;
                last_up        <= step_up;
                have_direction <= 1'b1;
            end

            if (step_taken && have_direction && step_up != last_up) begin
                if (aged[2] < 7'(REVERSAL_SPAN))
                    centred <= 1'b1;
                reversal_age[2] <= aged[1];
                reversal_age[1] <= aged[0];
                reversal_age[0] <= 7'd0;
            end else begin
                reversal_age[0] <= aged[0];
                reversal_age[1] <= aged[1];
                reversal_age[2] <= aged[2];
            end
        end
    end

    // ------------------------------------------------------------------------
    // Transfer of live G and trim to the ref_clk domain
    // ------------------------------------------------------------------------

    logic        snapshot_request;
    logic [1:0]  snapshot_ack_sync;
    logic [14:0] snapshot_g;
    logic [5:0]  snapshot_trim;
    logic [1:0]  snapshot_request_sync;
    logic        snapshot_ack;
    logic [14:0] live_g;
    logic [5:0]  live_trim;

    always_ff @(negedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            snapshot_request  <= 1'b0;
            snapshot_ack_sync <= 2'b00;
            snapshot_g        <= RESET_G;
            snapshot_trim     <= RESET_BBTRIM;
        end else begin
            snapshot_ack_sync <= {snapshot_ack_sync[0], snapshot_ack};
            if (snapshot_request == snapshot_ack_sync[1]) begin
                snapshot_g       <= div_g;
                snapshot_trim    <= bbtrim;
                snapshot_request <= ~snapshot_request;
            end
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            snapshot_request_sync <= 2'b00;
            snapshot_ack          <= 1'b0;
            live_g                <= RESET_G;
            live_trim             <= RESET_BBTRIM;
        end else begin
            snapshot_request_sync <= {snapshot_request_sync[0], snapshot_request};
            if (snapshot_request_sync[1] != snapshot_ack) begin
                live_g       <= snapshot_g;
                live_trim    <= snapshot_trim;
                snapshot_ack <= snapshot_request_sync[1];
            end
        end
    end

    // ------------------------------------------------------------------------
    // div_clk edge count and flags to the ref_clk domain
    // ------------------------------------------------------------------------

    logic [15:0] edge_count_gray;
    logic [15:0] edge_count_binary;
    logic [15:0] edge_gray_sync [2];
    logic [15:0] edge_count_now;

    always_ff @(negedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            edge_count_binary <= '0;
            edge_count_gray   <= '0;
        end else begin
            edge_count_binary <= edge_count_binary + 16'd1;
            edge_count_gray   <= (edge_count_binary + 16'd1) ^ ((edge_count_binary + 16'd1) >> 1);
        end
    end

    // Flags: centred, settled, railed, pattern active, trim at a rail
    logic [4:0] flag_sync [2];
    logic       centred_sync;
    logic       settled_sync;
    logic       railed_sync;
    logic       pattern_sync;
    logic       trim_railed_sync;
    logic [2:0] status_sync [2];
    logic       window_low;
    logic       window_high;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            edge_gray_sync[0] <= '0;
            edge_gray_sync[1] <= '0;
            flag_sync[0]      <= '0;
            flag_sync[1]      <= '0;
            status_sync[0]    <= '0;
            status_sync[1]    <= '0;
        end else begin
            edge_gray_sync[0] <= edge_count_gray;
            edge_gray_sync[1] <= edge_gray_sync[0];
            flag_sync[0]      <= {trim_railed, pattern_active, lms_railed, lms_settled, centred};
            flag_sync[1]      <= flag_sync[0];
            status_sync[0]    <= {vwin_high, vwin_low, dcc_q};
            status_sync[1]    <= status_sync[0];
        end
    end

    assign edge_count_now = gray_to_binary(edge_gray_sync[1]);
    assign centred_sync   = flag_sync[1][0];
    assign settled_sync   = flag_sync[1][1];
    assign railed_sync    = flag_sync[1][2];
    assign pattern_sync   = flag_sync[1][3];
    assign trim_railed_sync = flag_sync[1][4];
    assign window_low     = status_sync[1][1];
    assign window_high    = status_sync[1][2];

    // ------------------------------------------------------------------------
    // Count measurement
    // ------------------------------------------------------------------------

    // A start pulse waits the settling count, then counts div_clk edges over
    // the window. measure_long selects the K_vco lengths.
    logic        measure_start;
    logic        measure_long;
    logic        measure_busy;
    logic        measure_counting;
    logic        measure_done;
    logic [9:0]  measure_timer;
    logic [15:0] measure_mark;
    logic [15:0] measure_result;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            measure_busy     <= 1'b0;
            measure_counting <= 1'b0;
            measure_done     <= 1'b0;
            measure_timer    <= '0;
            measure_mark     <= '0;
            measure_result   <= '0;
        end else begin
            measure_done <= 1'b0;
            if (measure_start) begin
                measure_busy     <= 1'b1;
                measure_counting <= 1'b0;
                measure_timer    <= measure_long ? 10'(KVCO_SETTLE - 1) : 10'(SEARCH_SETTLE - 1);
            end else if (measure_busy) begin
                if (measure_timer != 10'd0) begin
                    measure_timer <= measure_timer - 10'd1;
                end else if (!measure_counting) begin
                    measure_counting <= 1'b1;
                    measure_mark     <= edge_count_now;
                    measure_timer    <= measure_long ? 10'(KVCO_WINDOW - 1) : 10'(SEARCH_WINDOW - 1);
                end else begin
                    measure_busy   <= 1'b0;
                    measure_done   <= 1'b1;
                    measure_result <= edge_count_now - measure_mark;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Pump code rule
    // ------------------------------------------------------------------------

    // Code k whose D (4 + k) is nearest T on a log scale. The step from k to
    // k + 1 is taken when T^2 > D^2 (4 + k)(5 + k), so a tie keeps the lower
    // code. D is clipped at 1023, which changes no code for T below 4096.
    // The squares are built by shift and add over 12 cycles, then the
    // fifteen products by running sums, D^2 (5 + j)(6 + j) = D^2 (4 + j)(5 + j)
    // + 2 D^2 (5 + j).
    logic        pump_start;
    logic        pump_busy;
    logic        pump_done;
    logic [4:0]  pump_cycle;
    logic [19:0] square_d_addend;
    logic [23:0] square_t_addend;
    logic [9:0]  square_d_bits;
    logic [11:0] square_t_bits;
    logic [19:0] d_squared;
    logic [23:0] t_squared;
    logic [28:0] pump_product;
    logic [24:0] pump_slope;
    logic [3:0]  pump_result;
    logic [15:0] kvco_difference;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            pump_busy       <= 1'b0;
            pump_done       <= 1'b0;
            pump_cycle      <= '0;
            square_d_addend <= '0;
            square_t_addend <= '0;
            square_d_bits   <= '0;
            square_t_bits   <= '0;
            d_squared       <= '0;
            t_squared       <= '0;
            pump_product    <= '0;
            pump_slope      <= '0;
            pump_result     <= '0;
        end else begin
            pump_done <= 1'b0;
            if (pump_start) begin
                pump_busy       <= 1'b1;
                pump_cycle      <= '0;
                square_d_bits   <= (kvco_difference > 16'd1023) ? 10'd1023 : kvco_difference[9:0];
                square_d_addend <= (kvco_difference > 16'd1023) ? 20'd1023 : 20'(kvco_difference[9:0]);
                square_t_bits   <= gain_target;
                square_t_addend <= 24'(gain_target);
                d_squared       <= '0;
                t_squared       <= '0;
                pump_result     <= '0;
            end else if (pump_busy) begin
                pump_cycle <= pump_cycle + 5'd1;
                if (pump_cycle < 5'd12) begin
                    if (square_d_bits[0])
                        d_squared <= d_squared + square_d_addend;
                    if (square_t_bits[0])
                        t_squared <= t_squared + square_t_addend;
                    square_d_addend <= square_d_addend << 1;
                    square_t_addend <= square_t_addend << 1;
                    square_d_bits   <= square_d_bits >> 1;
                    square_t_bits   <= square_t_bits >> 1;
                end else if (pump_cycle == 5'd12) begin
                    pump_product <= (29'(d_squared) << 4) + (29'(d_squared) << 2);
                    pump_slope   <= (25'(d_squared) << 2) + 25'(d_squared);
                end else begin
                    if (pump_product < 29'(t_squared))
                        pump_result <= pump_result + 4'd1;
                    pump_product <= pump_product + (29'(pump_slope) << 1);
                    pump_slope   <= pump_slope + 25'(d_squared);
                    if (pump_cycle == 5'd27) begin
                        pump_busy <= 1'b0;
                        pump_done <= 1'b1;
                    end
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Lock detect
    // ------------------------------------------------------------------------

    logic        lock_run;
    logic        lock_restart;
    logic        rehold;
    logic        centred_ref;
    logic        locked_flag;
    logic [15:0] window_start;
    logic [15:0] window_count;
    logic [15:0] window_cycles;
    logic [15:0] count_difference;
    logic        window_end;
    logic        count_exact;
    logic        count_far;

    assign lock_run = (state == SEQ_SETTLE && !rehold) || state == SEQ_CENTRE ||
                      state == SEQ_CALIBRATE || state == SEQ_LOCKED || state == SEQ_CAL_FAIL;
    assign count_difference = edge_count_now - window_start;
    assign window_end  = lock_run && !lock_restart && lock_window != 16'd0 &&
                         window_cycles >= lock_window;
    assign count_exact = count_difference == lock_window;
    assign count_far   = 17'(count_difference) > 17'(lock_window) + 17'd1 ||
                         17'(count_difference) + 17'd1 < 17'(lock_window);

    // A one-edge error changes nothing, because a div_clk edge close to the
    // sampling ref_clk edge can be counted in either of two windows.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            window_start  <= '0;
            window_count  <= '0;
            window_cycles <= 16'd1;
            locked_flag   <= 1'b0;
        end else if (!lock_run || lock_restart) begin
            window_start  <= edge_count_now;
            window_cycles <= 16'd1;
            locked_flag   <= 1'b0;
        end else begin
            if (window_end) begin
                window_count  <= count_difference;
                window_start  <= edge_count_now;
                window_cycles <= 16'd1;
                if (count_exact)
                    locked_flag <= centred_ref;
                else if (count_far)
                    locked_flag <= 1'b0;
            end else if (lock_window != 16'd0) begin
                window_cycles <= window_cycles + 16'd1;
            end
            if (!centred_ref)
                locked_flag <= 1'b0;
        end
    end

    // Trim at a rail through a whole lock window. trim_fired remembers the
    // first firing until the next register write, so the sequencer gives up
    // on the second instead of restarting for ever.
    logic rail_gap;
    logic trim_lost;
    logic trim_fired;

    assign trim_lost = window_end && centred_ref && trim_railed_sync && !rail_gap;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            rail_gap <= 1'b0;
        else if (!lock_run || lock_restart || window_end)
            rail_gap <= 1'b0;
        else if (!trim_railed_sync)
            rail_gap <= 1'b1;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            trim_fired <= 1'b0;
        else if (reg_we)
            trim_fired <= 1'b0;
        else if (trim_lost)
            trim_fired <= 1'b1;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic [15:0] state_cycles;
    logic [1:0]  searches;
    logic        search_request;
    logic [2:0]  search_step;
    logic        search_kept;
    logic [15:0] kept_count;
    logic [5:0]  other_band;
    logic [15:0] other_count;
    logic        kvco_high;
    logic        kvco_choose;
    logic [15:0] low_count;
    logic [1:0]  band_steps;
    logic [3:0]  settle_windows;
    logic        cal_leaving;
    logic        from_entry;
    logic [3:0]  leave_cycles;
    logic        lock_seen;
    logic        lol_latched;
    logic        cal_fail_flag;
    logic        search_fail_flag;
    logic [5:0]  live_band;
    logic [3:0]  live_icp;
    logic [1:0]  live_hold;

    // Settling and after: vctrl released, the slow path too unless kept
    logic loop_closed;
    assign loop_closed = state == SEQ_SETTLE || state == SEQ_CENTRE || state == SEQ_CALIBRATE ||
                         state == SEQ_LOCKED || state == SEQ_CAL_FAIL;

    // Search step: trial band and its decision
    logic [2:0] bit_index;
    logic       trial_fast;
    logic [5:0] trial_kept;
    logic       neighbour_nearer;

    assign bit_index        = 3'd5 - search_step;
    assign trial_fast       = measure_result > 16'(SEARCH_WINDOW);
    assign trial_kept       = trial_fast ? live_band : live_band & ~(6'd1 << bit_index);
    assign neighbour_nearer = (distance_to_128(measure_result) < distance_to_128(other_count)) ||
                              (distance_to_128(measure_result) == distance_to_128(other_count) &&
                               live_band < other_band);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state            <= SEQ_WAIT;
            state_cycles     <= '0;
            searches         <= '0;
            search_request   <= 1'b0;
            search_step      <= '0;
            search_kept      <= 1'b0;
            kept_count       <= '0;
            other_band       <= '0;
            other_count      <= '0;
            kvco_high        <= 1'b0;
            kvco_choose      <= 1'b0;
            low_count        <= '0;
            kvco_difference  <= '0;
            rehold           <= 1'b0;
            band_steps       <= '0;
            settle_windows   <= '0;
            cal_leaving      <= 1'b0;
            leave_cycles     <= '0;
            centred_ref      <= 1'b0;
            lock_seen        <= 1'b0;
            lol_latched      <= 1'b0;
            cal_fail_flag    <= 1'b0;
            search_fail_flag <= 1'b0;
            live_band        <= RESET_BAND;
            live_icp         <= RESET_ICP;
            live_hold        <= RESET_HOLD;
            from_entry       <= 1'b0;
            load_pulse       <= 1'b0;
            lock_restart     <= 1'b0;
            measure_start    <= 1'b0;
            measure_long     <= 1'b0;
            pump_start       <= 1'b0;
        end else begin
            load_pulse    <= 1'b0;
            lock_restart  <= 1'b0;
            measure_start <= 1'b0;
            pump_start    <= 1'b0;
            if (state_cycles != 16'hFFFF)
                state_cycles <= state_cycles + 16'd1;
            if (status_read)
                lol_latched <= 1'b0;
            if (locked_flag && centred_ref)
                lock_seen <= 1'b1;

            if (start_request) begin
                state            <= SEQ_BIAS;
                state_cycles     <= '0;
                searches         <= '0;
                search_request   <= 1'b0;
                live_band        <= preset_band;
                live_icp         <= preset_icp;
                live_hold        <= HOLD_VMID;
                from_entry       <= 1'b0;
                rehold           <= 1'b0;
                centred_ref      <= 1'b0;
                lock_seen        <= 1'b0;
                cal_fail_flag    <= 1'b0;
                search_fail_flag <= 1'b0;
                load_pulse       <= 1'b1;

            // A preset entry keeps G at its preset with the LMS off, so a relock
            // or the loop bench runs on a known gain
            end else if (entry_request) begin
                state            <= SEQ_SETTLE;
                state_cycles     <= '0;
                searches         <= '0;
                search_request   <= 1'b0;
                live_band        <= preset_band;
                live_icp         <= preset_icp;
                live_hold        <= HOLD_RELEASED;
                from_entry       <= 1'b1;
                rehold           <= 1'b0;
                band_steps       <= '0;
                settle_windows   <= '0;
                centred_ref      <= 1'b0;
                lock_seen        <= 1'b0;
                cal_fail_flag    <= 1'b0;
                search_fail_flag <= 1'b0;
                load_pulse       <= 1'b1;
                lock_restart     <= 1'b1;

            // Begin a search, or give up after two. A restart from a closed
            // loop re-holds vfix wherever the released slow path left it, so
            // it runs the bias phase before the first count.
            end else if (search_request) begin
                search_request <= 1'b0;
                centred_ref    <= 1'b0;
                lock_seen      <= 1'b0;
                rehold         <= 1'b0;
                live_hold      <= HOLD_VMID;
                state_cycles   <= '0;
                if (searches == 2'd2) begin
                    state            <= SEQ_SEARCH_FAIL;
                    search_fail_flag <= 1'b1;
                end else if (loop_closed) begin
                    state <= SEQ_BIAS;
                end else begin
                    state         <= SEQ_SEARCH;
                    searches      <= searches + 2'd1;
                    from_entry    <= 1'b0;
                    live_band     <= 6'b100000;
                    search_step   <= '0;
                    search_kept   <= 1'b0;
                    measure_start <= 1'b1;
                    measure_long  <= 1'b0;
                    load_pulse    <= 1'b1;
                end

            end else begin
                case (state)
                    SEQ_BIAS:
                        if (state_cycles == 16'(BIAS_CYCLES - 1))
                            search_request <= 1'b1;

                    // Higher band codes are slower: a count above 128 keeps the bit
                    SEQ_SEARCH:
                        if (measure_done) begin
                            if (search_step < 3'd5) begin
                                if (trial_fast) begin
                                    search_kept <= 1'b1;
                                    kept_count  <= measure_result;
                                end
                                live_band     <= trial_kept | (6'd1 << (bit_index - 3'd1));
                                search_step   <= search_step + 3'd1;
                                measure_start <= 1'b1;
                            end else if (search_step == 3'd5) begin
                                if (trial_kept == 6'd63) begin
                                    live_band     <= 6'd63;
                                    state         <= SEQ_KVCO;
                                    live_hold     <= HOLD_VML;
                                    kvco_high     <= 1'b0;
                                    kvco_choose   <= 1'b0;
                                    measure_start <= 1'b1;
                                    measure_long  <= 1'b1;
                                end else begin
                                    // count the band on the other side of the target
                                    if (search_kept || trial_fast) begin
                                        other_band  <= trial_kept;
                                        other_count <= trial_fast ? measure_result : kept_count;
                                        live_band   <= trial_kept + 6'd1;
                                    end else begin
                                        other_band  <= 6'd1;
                                        other_count <= measure_result;
                                        live_band   <= 6'd0;
                                    end
                                    search_step   <= 3'd6;
                                    measure_start <= 1'b1;
                                end
                            end else begin
                                if (!neighbour_nearer)
                                    live_band <= other_band;
                                state         <= SEQ_KVCO;
                                live_hold     <= HOLD_VML;
                                kvco_high     <= 1'b0;
                                kvco_choose   <= 1'b0;
                                measure_start <= 1'b1;
                                measure_long  <= 1'b1;
                            end
                        end

                    // D = count(vmh) - count(vml); D <= 0 restarts the search
                    SEQ_KVCO:
                        if (kvco_choose) begin
                            kvco_choose <= 1'b0;
                            if (kvco_difference[15] || kvco_difference == 16'd0)
                                search_request <= 1'b1;
                            else
                                pump_start <= 1'b1;
                        end else if (pump_done) begin
                            live_icp       <= pump_result;
                            state          <= SEQ_SETTLE;
                            state_cycles   <= '0;
                            live_hold      <= HOLD_RELEASED;
                            band_steps     <= '0;
                            settle_windows <= '0;
                            lock_restart   <= 1'b1;
                        end else if (measure_done) begin
                            if (!kvco_high) begin
                                low_count     <= measure_result;
                                kvco_high     <= 1'b1;
                                live_hold     <= HOLD_VMH;
                                measure_start <= 1'b1;
                            end else begin
                                kvco_difference <= measure_result - low_count;
                                kvco_choose     <= 1'b1;
                            end
                        end

                    // vctrl high means the ring is too slow: step to a lower code
                    SEQ_SETTLE:
                        if (rehold) begin
                            if (state_cycles == 16'(REHOLD_CYCLES - 1)) begin
                                rehold         <= 1'b0;
                                live_hold      <= HOLD_RELEASED;
                                settle_windows <= '0;
                                lock_restart   <= 1'b1;
                                state_cycles   <= '0;
                            end
                        end else if (window_high || window_low) begin
                            if (band_steps == 2'd2 || (window_high && live_band == 6'd0) ||
                                (!window_high && live_band == 6'd63)) begin
                                search_request <= 1'b1;
                            end else begin
                                live_band    <= window_high ? live_band - 6'd1 : live_band + 6'd1;
                                band_steps   <= band_steps + 2'd1;
                                rehold       <= 1'b1;
                                live_hold    <= HOLD_VMID;
                                state_cycles <= '0;
                            end
                        end else if (window_end) begin
                            if (count_exact) begin
                                state        <= SEQ_CENTRE;
                                state_cycles <= '0;
                            end else if (settle_windows == 4'(SETTLE_WINDOWS - 1)) begin
                                search_request <= 1'b1;
                            end else begin
                                settle_windows <= settle_windows + 4'd1;
                            end
                        end

                    SEQ_CENTRE:
                        if (state_cycles >= 16'(LEAVE_GUARD) && centred_sync) begin
                            centred_ref  <= 1'b1;
                            if (from_entry)
                                state <= SEQ_LOCKED;
                            else
                                state <= SEQ_CALIBRATE;
                            state_cycles <= '0;
                            cal_leaving  <= 1'b0;
                        end else if (state_cycles >= 16'(CENTRE_LIMIT - 1)) begin
                            cal_fail_flag <= 1'b1;
                            state         <= SEQ_CAL_FAIL;
                        end

                    SEQ_CALIBRATE:
                        if (run_k == 10'd0) begin
                            state <= SEQ_LOCKED;
                        end else if (state_cycles >= 16'(CAL_LIMIT - 1) ||
                                     (state_cycles >= 16'(FLAG_GUARD) && railed_sync)) begin
                            cal_fail_flag <= 1'b1;
                            state         <= SEQ_CAL_FAIL;
                        end else if (state_cycles >= 16'(FLAG_GUARD)) begin
                            if (!cal_leaving && settled_sync) begin
                                if (ratio_near) begin
                                    cal_leaving  <= 1'b1;
                                    leave_cycles <= '0;
                                end else begin
                                    state <= SEQ_LOCKED;
                                end
                            end else if (cal_leaving) begin
                                if (leave_cycles != 4'hF)
                                    leave_cycles <= leave_cycles + 4'd1;
                                if (leave_cycles >= 4'(LEAVE_GUARD) && !pattern_sync)
                                    state <= SEQ_LOCKED;
                            end
                        end

                    SEQ_LOCKED:
                        if (lms_on && railed_sync) begin
                            cal_fail_flag <= 1'b1;
                            state         <= SEQ_CAL_FAIL;
                        end

                    default: ;
                endcase

                // Loss of lock restarts the band search
                if (lock_seen && window_end && count_far) begin
                    lol_latched    <= 1'b1;
                    lock_seen      <= 1'b0;
                    centred_ref    <= 1'b0;
                    searches       <= '0;
                    search_request <= 1'b1;
                end

                // Trim at a rail for a window: restart as on a loss of lock,
                // or give up with the loop closed and G frozen on the second
                if (trim_lost) begin
                    lol_latched <= 1'b1;
                    lock_seen   <= 1'b0;
                    centred_ref <= 1'b0;
                    if (trim_fired) begin
                        cal_fail_flag    <= 1'b1;
                        search_fail_flag <= 1'b1;
                        search_request   <= 1'b0;
                        state            <= SEQ_CAL_FAIL;
                    end else begin
                        searches       <= '0;
                        search_request <= 1'b1;
                    end
                end
            end
        end
    end

    // Levels for the div_clk side, from flops
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            centre_on <= 1'b0;
            lms_on    <= 1'b0;
        end else begin
            centre_on <= state == SEQ_CENTRE || state == SEQ_CALIBRATE ||
                         state == SEQ_LOCKED || state == SEQ_CAL_FAIL;
            lms_on    <= run_k != 10'd0 && !search_request && !from_entry &&
                         ((state == SEQ_CALIBRATE && !cal_leaving) ||
                          (state == SEQ_LOCKED && !ratio_near));
        end

    // ------------------------------------------------------------------------
    // Duty-cycle corrector
    // ------------------------------------------------------------------------

    // The DCC runs while the loop is closed, so a new search or START stops it
    // with the trim held, and the next settling runs it again from auto-zero.
    logic dcc_start;
    logic dcc_done;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) dcc_start <= 1'b0;
        else            dcc_start <= !dcc_off && loop_closed;

    doura_dcc dcc (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .start   (dcc_start),
        .dcc_q   (dcc_q),
        .trim    (trim),
        .dcc_os  (dcc_os),
        .dcc_az  (dcc_az),
        .dcc_clk (dcc_clk),
        .done    (dcc_done)
    );

    // ------------------------------------------------------------------------
    // Outputs and read back
    // ------------------------------------------------------------------------

    logic waiting;
    assign waiting = state == SEQ_WAIT;

    assign band        = waiting ? preset_band : live_band;
    assign icp         = waiting ? preset_icp  : live_icp;
    assign hold        = waiting ? hold_field  : live_hold;
    assign slow_hold   = keep_slow || waiting || state == SEQ_BIAS || state == SEQ_SEARCH ||
                         state == SEQ_KVCO || state == SEQ_SEARCH_FAIL;
    assign locked      = locked_flag;
    assign lol         = lol_latched;
    assign cal_fail    = cal_fail_flag;
    assign search_fail = search_fail_flag;

    logic commit_busy;
    assign commit_busy = commit_pending || (commit_state != COMMIT_IDLE) ||
                         publish || transfer_pending || transfer_busy;

    logic [15:0] status_word;
    assign status_word = {pattern_sync, settled_sync, centred_ref, state, status_sync[1],
                          search_fail_flag, cal_fail_flag, lol_latched, locked_flag,
                          commit_busy, ratio_error};

    always_comb begin
        case (reg_addr)
            ADDR_NINT:    reg_rdata = {11'd0, run_nint};
            ADDR_K:       reg_rdata = {6'd0, run_k};
            ADDR_M:       reg_rdata = {6'd0, run_m};
            ADDR_COMMIT:  reg_rdata = {14'd0, commit_busy, ratio_error};
            ADDR_BAND:    reg_rdata = {10'd0, band};
            ADDR_ICP:     reg_rdata = {12'd0, icp};
            ADDR_G:       reg_rdata = {1'b0, live_g};
            ADDR_BBTRIM:  reg_rdata = {10'd0, live_trim};
            ADDR_WINDOW:  reg_rdata = lock_window;
            ADDR_HOLD:    reg_rdata = {13'd0, slow_hold, hold};
            ADDR_MODE:    reg_rdata = {dcc_done, dcc_os, trim, dcc_off, keep_slow, 2'd0};
            ADDR_STATUS:  reg_rdata = status_word;
            ADDR_TARGET:  reg_rdata = {4'd0, gain_target};
            ADDR_KVCO:    reg_rdata = kvco_difference;
            ADDR_COUNT:   reg_rdata = window_count;
            ADDR_MEASURE: reg_rdata = measure_result;
            default:      reg_rdata = '0;
        endcase
    end

endmodule
