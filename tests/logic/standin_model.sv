// Stand-in plant for the logic bench

`timescale 1ns/1ps

// Same ports as morbuck_model. The output follows its target over ten cycles, and the DCM
// boundary is half the ripple less the flag margin of the active width.
module morbuck_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] s,
    input  logic [4:0] trim,
    input  real        vin,
    input  real        vcore,
    input  real        iload,
    output real        vout,
    output real        il,
    output real        vc,
    output real        p_in,
    output real        p_out,
    output logic [3:0] en,
    output logic       dcm_mode, force_ccm, run,
    output logic       dcm_flag,
    output logic       ea_high
);

    localparam real PERIOD = 15.625e-9;
    localparam real COIL = 100e-9;
    localparam real CAP = 100e-9;

    logic [2:0] leg;
    logic       dcm_next, high_next;
    real        target, start_ramp, ripple, margin, boundary;

    width_select core (
        .clk, .rst_n, .s, .dcm_flag, .ea_high, .en, .leg, .dcm_mode, .force_ccm, .run
    );

    initial begin
        vout = 0.0;
        start_ramp = 0.0;
        dcm_flag = 1'b0;
        ea_high = 1'b0;
    end

    always @(posedge clk) begin
        target = leg[2] ? 2.5 : leg[1] ? 1.8 : 1.2;
        if (run) begin
            start_ramp = start_ramp < 1.0 ? start_ramp + 1.0 / 128.0 : 1.0;
            vout = vout + (start_ramp * target - vout) / 10.0;
        end else begin
            start_ramp = 0.0;
            vout = vout > iload * PERIOD / CAP ? vout - iload * PERIOD / CAP : 0.0;
        end
        ripple = (vin - target) * target / vin * PERIOD / COIL;
        margin = target / COIL * (en == 4'b1111 ? 2.9e-9 : 1.2e-9);
        boundary = ripple / 2.0 - margin / 2.0;
        dcm_next = run && !force_ccm && iload < boundary;
        high_next = iload > 0.6 * boundary;
        dcm_flag <= dcm_next;
        ea_high <= high_next;
        il = run ? iload : 0.0;
        vc = 0.0;
        p_out = vout * il;
        p_in = p_out / 0.8;
    end

endmodule
