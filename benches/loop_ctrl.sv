// ----------------------------------------------------------------------------
// loop_ctrl.sv   doura_ctrl wrapper for d_cosim in ngspice
// ----------------------------------------------------------------------------

// d_cosim (simulation="ivlng") takes the ports of this top in declaration
// order. Inputs fill the first vector and outputs the second, and every bus
// is listed MSB first, so the instance reads:
//
//   a<name> [ref_clk div_clk rst_n early dcc_q vwin_low vwin_high]
//   + [band5 band4 band3 band2 band1 band0 p3 p2 p1 p0 s1 s0
//   +  c6 c5 c4 c3 c2 c1 c0 icp3 icp2 icp1 icp0 t5 t4 t3 t2 t1 t0
//   +  trim5 trim4 trim3 trim2 trim1 trim0 o4 o3 o2 o1 o0 hold1 hold0
//   +  dcc_az dcc_clk locked lol cal_fail search_fail slow_hold] <model>
//
// Settings come as plusargs after the vvp file in sim_args, for example
//   sim_args=["loop_ctrl.vvp" "+nint=25" "+k=3" "+m=5" "+band=32" "+icp=3"
//   + "+g=19456" "+bbtrim=32"]
// with G in 7.8 fixed point (19456 is 76.0 codes). +window is optional and
// defaults to 32. A missing plusarg stops the run with $fatal. The preset
// entry keeps the slow path held, so the bench sees the loop alone.

`timescale 1ps / 1ps

module loop_ctrl (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       dcc_q,
    input  logic       vwin_low,
    input  logic       vwin_high,
    output logic [5:0] band,
    output logic [3:0] p,
    output logic [1:0] s,
    output logic [6:0] code,
    output logic [3:0] icp,
    output logic [5:0] bbtrim,
    output logic [5:0] trim,
    output logic [4:0] dcc_os,
    output logic [1:0] hold,
    output logic       dcc_az,
    output logic       dcc_clk,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail,
    output logic       search_fail,
    output logic       slow_hold
);

    // ------------------------------------------------------------------------
    // Settings from plusargs
    // ------------------------------------------------------------------------

    integer setting_nint, setting_k, setting_m, setting_band, setting_icp;
    integer setting_g, setting_bbtrim, setting_window;

    task automatic require(input string name, output integer value);
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "loop_ctrl: missing plusarg +%s", name);
    endtask

    initial begin
        require("nint",   setting_nint);
        require("k",      setting_k);
        require("m",      setting_m);
        require("band",   setting_band);
        require("icp",    setting_icp);
        require("g",      setting_g);
        require("bbtrim", setting_bbtrim);
        if (!$value$plusargs("window=%d", setting_window))
            setting_window = 32;
        $display("loop_ctrl: ratio %0d + %0d/%0d, band %0d, icp %0d, g %0d/256, bbtrim %0d, window %0d",
                 setting_nint, setting_k, setting_m, setting_band, setting_icp,
                 setting_g, setting_bbtrim, setting_window);
    end

    // ------------------------------------------------------------------------
    // Register writes after reset
    // ------------------------------------------------------------------------

    // Writes start after doura_ctrl's two-flop reset release, which would
    // otherwise drop them
    localparam int STEP_FIRST = 4;
    localparam int STEP_POLL  = 10;
    localparam int STEP_ENTRY = 11;
    localparam int STEP_DONE  = 12;

    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_we;
    logic [15:0] reg_rdata;
    integer      step;

    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            step      <= -STEP_FIRST;
            reg_addr  <= 4'h0;
            reg_wdata <= 16'h0;
            reg_we    <= 1'b0;
        end else begin
            reg_we <= 1'b0;
            case (step)
                // release vctrl first, so the reset hold barely moves the bench's preset
                0: begin reg_addr <= 4'h9; reg_wdata <= 16'h0;               reg_we <= 1'b1; end
                1: begin reg_addr <= 4'h6; reg_wdata <= 16'(setting_g);      reg_we <= 1'b1; end
                2: begin reg_addr <= 4'h0; reg_wdata <= 16'(setting_nint);   reg_we <= 1'b1; end
                3: begin reg_addr <= 4'h1; reg_wdata <= 16'(setting_k);      reg_we <= 1'b1; end
                4: begin reg_addr <= 4'h2; reg_wdata <= 16'(setting_m);      reg_we <= 1'b1; end
                5: begin reg_addr <= 4'h3; reg_wdata <= 16'h1;               reg_we <= 1'b1; end
                6: begin reg_addr <= 4'h4; reg_wdata <= 16'(setting_band);   reg_we <= 1'b1; end
                7: begin reg_addr <= 4'h5; reg_wdata <= 16'(setting_icp);    reg_we <= 1'b1; end
                8: begin reg_addr <= 4'h7; reg_wdata <= 16'(setting_bbtrim); reg_we <= 1'b1; end
                9: begin reg_addr <= 4'h8; reg_wdata <= 16'(setting_window); reg_we <= 1'b1; end
                default: ;
            endcase

            // Enter settling only once the ratio has reached the div_clk side
            if (step < STEP_POLL) begin
                step <= step + 1;
            end else if (step == STEP_POLL) begin
                reg_addr <= 4'h3;
                if (reg_addr == 4'h3 && !reg_rdata[1]) begin
                    if (reg_rdata[0])
                        $fatal(1, "loop_ctrl: ratio %0d + %0d/%0d refused",
                               setting_nint, setting_k, setting_m);
                    step <= STEP_ENTRY;
                end
            end else if (step == STEP_ENTRY) begin
                reg_addr  <= 4'hA;
                reg_wdata <= 16'h5;
                reg_we    <= 1'b1;
                step      <= STEP_DONE;
                $display("loop_ctrl: preset entry at %0t ps", $time);
            end else begin
                // park on COUNT, because a read of STATUS clears the latched lol
                reg_addr <= 4'hE;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Logic under test
    // ------------------------------------------------------------------------

    // The bench starts vctrl at its preset, as if the logic had been
    // programmed before time zero. Its reset hold at vmid is therefore kept
    // off the pump until the preset entry, which releases the hold itself.
    logic [1:0] logic_hold;
    logic       entered;

    always @(posedge ref_clk or negedge rst_n)
        if (!rst_n)                   entered <= 1'b0;
        else if (step == STEP_ENTRY) entered <= 1'b1;

    assign hold = entered ? logic_hold : 2'd0;

    doura_ctrl ctrl (
        .ref_clk     (ref_clk),
        .div_clk     (div_clk),
        .rst_n       (rst_n),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_we      (reg_we),
        .reg_rdata   (reg_rdata),
        .early       (early),
        .dcc_q       (dcc_q),
        .vwin_low    (vwin_low),
        .vwin_high   (vwin_high),
        .band        (band),
        .p           (p),
        .s           (s),
        .code        (code),
        .icp         (icp),
        .bbtrim      (bbtrim),
        .trim        (trim),
        .dcc_os      (dcc_os),
        .hold        (logic_hold),
        .slow_hold   (slow_hold),
        .dcc_az      (dcc_az),
        .dcc_clk     (dcc_clk),
        .locked      (locked),
        .lol         (lol),
        .cal_fail    (cal_fail),
        .search_fail (search_fail)
    );

endmodule
