// width_select reset with unknown inputs

`timescale 1ns/1ps

module reset_tb;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic [1:0] s = 2'bxx;
    logic       dcm_flag = 1'bx;
    logic       ea_high = 1'bx;
    logic [3:0] en;
    logic [2:0] leg;
    logic       dcm_mode, force_ccm, run;

    logic [9:0] unknown = '0;

    width_select dut (.*);

    // note every output bit that is x or z
    task automatic sample(input string when);
        logic [9:0] bits = {en, leg, dcm_mode, force_ccm, run};
        for (int k = 0; k < 10; k++)
            if (bits[k] !== 1'b0 && bits[k] !== 1'b1) unknown[k] = 1'b1;
        $display("%s: en=%b leg=%b dcm_mode=%b force_ccm=%b run=%b", when, en, leg, dcm_mode, force_ccm, run);
    endtask

    // give the clock a few edges, sampling after each
    task automatic edges(input string inputs, input int count);
        for (int edge_count = 1; edge_count <= count; edge_count++) begin
            #5 clk = clk === 1'b1 ? 1'b0 : 1'b1;
            #1 sample($sformatf("edge %0d, %s", edge_count, inputs));
        end
    endtask

    initial begin
        // assert reset while every input is unknown
        #5 rst_n = 1'b0;
        #5 sample("reset, inputs unknown");
        edges("inputs unknown", 4);

        // make the inputs known, reset still low
        s = 2'b01;
        dcm_flag = 1'b0;
        ea_high = 1'b0;
        #5 sample("reset, inputs known");
        edges("inputs known", 4);

        // try the other input levels
        s = 2'b10;
        dcm_flag = 1'b1;
        ea_high = 1'b1;
        edges("inputs known, other levels", 4);

        // list the unknown bits and count them
        for (int k = 0; k < 10; k++)
            if (unknown[k]) $display("unknown output bit %0d", k);
        $display("reset test done: %0d unknown output bits", $countones(unknown));
        $finish;
    end

endmodule
