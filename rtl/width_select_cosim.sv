// width_select for ngspice d_cosim

`timescale 1ns/1ps

// Scalar ports in bridge order. The output bridges invert, and a kit inverter
// ahead of each level shifter restores the polarity.
module width_select_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic s0,
    input  logic s1,
    input  logic dcm_flag,
    input  logic ea_high,
    output logic en0_out,
    output logic en1_out,
    output logic en2_out,
    output logic en3_out,
    output logic leg0_out,
    output logic leg1_out,
    output logic leg2_out,
    output logic dcm_mode_out,
    output logic force_ccm_out,
    output logic run_out
);

    logic [3:0] en;
    logic [2:0] leg;
    logic       dcm_mode, force_ccm, run;

    // The input bridges report a level between their thresholds as unknown, so a clock
    // edge arrives as 0 to x and then x to 1, which Verilog counts as two rising edges.
    // Each input is taken as high only when it is known to be high.
    wire clk_in      = (clk === 1'b1);
    wire rst_n_in    = (rst_n === 1'b1);
    wire s0_in       = (s0 === 1'b1);
    wire s1_in       = (s1 === 1'b1);
    wire dcm_flag_in = (dcm_flag === 1'b1);
    wire ea_high_in  = (ea_high === 1'b1);

    width_select core (
        .clk(clk_in), .rst_n(rst_n_in), .s({s1_in, s0_in}), .dcm_flag(dcm_flag_in),
        .ea_high(ea_high_in),
        .en, .leg, .dcm_mode, .force_ccm, .run
    );

    // start in regulation when a bench asks for it (+start_state=S +start_width=W),
    // the logic's counterpart of an initial condition near steady state
    int start_state, start_width;
    initial begin
        if ($value$plusargs("start_state=%d", start_state) &&
            $value$plusargs("start_width=%d", start_width)) begin
            core.reset_sync  = 2'b11;
            core.primed      = 3'b111;
            core.s_meta      = 2'(start_state);
            core.s_sync      = 2'(start_state);
            core.s_last      = 2'(start_state);
            core.dcm_sync    = 2'b00;
            core.high_sync   = 2'b00;
            core.state       = core.level_of(2'(start_state));
            core.state_valid = 1'b1;
            core.dcm_run     = '0;
            core.ccm_run     = '0;
            core.hold        = '0;
            core.startup     = '0;
            core.width       = 2'(start_width);
            core.dcm_setting = (start_width != 2);
            core.dcm_mode    = (start_width != 2);
            core.force_ccm   = 1'b0;
            core.run         = 1'b1;
            core.en          = start_width == 2 ? 4'b1111 : start_width == 1 ? 4'b0011 : 4'b0001;
            core.leg         = start_state == 1 ? 3'b010 : start_state == 3 ? 3'b100 : 3'b001;
        end
    end

    assign {en3_out, en2_out, en1_out, en0_out} = en;
    assign {leg2_out, leg1_out, leg0_out} = leg;
    assign dcm_mode_out = dcm_mode;
    assign force_ccm_out = force_ccm;
    assign run_out = run;

endmodule
