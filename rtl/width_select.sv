// morbuck width selection

`timescale 1ns/1ps

module width_select (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] s,
    input  logic       dcm_flag,
    input  logic       ea_high,
    output logic [3:0] en,
    output logic [2:0] leg,
    output logic       dcm_mode,
    output logic       force_ccm,
    output logic       run
);

    localparam int WINDOW = 16;
    localparam int CCM_RUN = 4;
    localparam int HOLD_CYCLES = 64;
    localparam int STARTUP_CYCLES = 192;
    // While the start-up count runs, the soft start is landing the output, and with four segments
    // and the ccm setting the loop on a DCM plant is underdamped: at no load it runs the output past
    // its target. Four DCM cycles then already select the narrow stage and the dcm setting.
    localparam int START_WINDOW = 4;

    // reset: asserts at once, releases on a clock edge
    logic [1:0] reset_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    wire active_n = reset_sync[1];

    // synchronisers for S, the DCM flag and ea_high
    logic [1:0] s_meta, s_sync, s_last;
    logic [1:0] dcm_sync, high_sync;
    logic [2:0] primed;
    always_ff @(posedge clk or negedge active_n)
        if (!active_n) begin
            primed    <= 3'b000;
            s_meta    <= 2'b00;
            s_sync    <= 2'b00;
            s_last    <= 2'b00;
            dcm_sync  <= 2'b00;
            high_sync <= 2'b00;
        end else begin
            primed    <= {primed[1:0], 1'b1};
            s_meta    <= s;
            s_sync    <= s_meta;
            s_last    <= s_sync;
            dcm_sync  <= {dcm_sync[0], dcm_flag};
            high_sync <= {high_sync[0], ea_high};
        end
    wire dcm_cycle = dcm_sync[1];
    wire wants_wide = high_sync[1];

    // decode the output level: 00 and 10 are both 1.2 V
    function automatic logic [2:0] level_of(input logic [1:0] code);
        case (code)
            2'b01:   return 3'b010;
            2'b11:   return 3'b100;
            default: return 3'b001;
        endcase
    endfunction

    // take a new level only when two synchronised samples agree
    wire s_stable = (s_sync == s_last);
    wire [2:0] s_level = level_of(s_sync);
    logic [2:0] state;
    logic       state_valid;
    logic       state_change;
    always_comb state_change = state_valid && s_stable && (s_level != state);

    // DCM run and CCM run counters
    logic [4:0] dcm_run;
    logic [2:0] ccm_run;
    logic [6:0] hold;
    logic [8:0] startup;
    logic [1:0] width;  // 0: one segment, 1: two, 2: four
    logic       dcm_setting;

    always_ff @(posedge clk or negedge active_n)
        if (!active_n) begin
            state       <= 3'b001;
            state_valid <= 1'b0;
            dcm_run     <= '0;
            ccm_run     <= '0;
            hold        <= '0;
            startup     <= '0;
            width       <= 2'd0;
            dcm_setting <= 1'b1;
        end else if (!state_valid) begin
            // first agreeing samples after reset set the state without a change event
            if (primed[2] && s_stable) begin
                state       <= s_level;
                state_valid <= 1'b1;
                startup     <= 9'(STARTUP_CYCLES);
            end
        end else if (state_change && startup != 0) begin
            // Soft start holds the output below its target for about 2 us, so a change in that time
            // only moves the divider leg. Forced CCM there would let the low side drain the output.
            state   <= s_level;
            startup <= startup - 9'd1;
        end else if (state_change) begin
            state    <= s_level;
            hold     <= 7'(HOLD_CYCLES);
            width    <= 2'd2;
            dcm_setting <= 1'b0;
            dcm_run  <= '0;
            ccm_run  <= '0;
        end else if (hold != 0) begin
            hold <= hold - 7'd1;
        end else begin
            if (startup != 0) startup <= startup - 9'd1;
            // count DCM cycles; a full window of them allows a narrower stage
            if (dcm_cycle) begin
                ccm_run <= '0;
                if (dcm_run == 5'(WINDOW - 1) || (startup != 0 && dcm_run == 5'(START_WINDOW - 1))) begin
                    dcm_run  <= '0;
                    width    <= wants_wide ? 2'd1 : 2'd0;
                    dcm_setting <= 1'b1;
                end else begin
                    dcm_run <= dcm_run + 5'd1;
                end
            end else begin
                dcm_run <= '0;
                if (ccm_run == 3'(CCM_RUN - 1)) begin
                    width    <= 2'd2;
                    dcm_setting <= 1'b0;
                end else begin
                    ccm_run <= ccm_run + 3'd1;
                end
            end
        end

    // registered outputs so a new enable acts only at a clock edge
    always_ff @(posedge clk or negedge active_n)
        if (!active_n) begin
            en        <= 4'b0000;
            leg       <= 3'b001;
            force_ccm <= 1'b0;
            dcm_mode  <= 1'b1;
            run       <= 1'b0;
        end else begin
            run       <= state_valid;
            dcm_mode  <= dcm_setting;
            force_ccm <= (state_change && startup == 0) || (hold > 7'd1);
            case (width)
                2'd0:    en <= state_valid ? 4'b0001 : 4'b0000;
                2'd1:    en <= 4'b0011;
                default: en <= 4'b1111;
            endcase
            leg       <= state_valid && !state_change ? state : s_level;
        end

endmodule
