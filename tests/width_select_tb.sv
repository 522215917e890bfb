// width_select directed testbench

`timescale 1ns/1ps

module width_select_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] s = 2'b01;
    logic       dcm_flag = 1'b0;
    logic       ea_high = 1'b0;
    logic [3:0] en;
    logic [2:0] leg;
    logic       dcm_mode, force_ccm, run;

    int passed = 0;
    int failed = 0;

    width_select dut (.*);

    always #7.8125 clk = ~clk;

    task automatic check(input string name, input logic condition);
        if (condition === 1'b1) begin
            passed++;
            $display("pass %s", name);
        end else begin
            failed++;
            $display("FAIL %s (en=%b leg=%b dcm_mode=%b force_ccm=%b run=%b)",
                     name, en, leg, dcm_mode, force_ccm, run);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // DCM flags from four segments: no narrowing before the window ends, then two segments with
    // ea_high, then one without it at the end of the next window
    task automatic window_checks(input string window, input int first, input int second, input int third);
        dcm_flag = 1'b1;
        ea_high = 1'b1;
        cycles(first);
        check({"no narrowing before ", window}, en == 4'b1111);
        cycles(second);
        check({"two segments after ", window, " with ea_high"}, en == 4'b0011 && dcm_mode == 1'b1);
        ea_high = 1'b0;
        cycles(third);
        check({"one segment after ", window, " without ea_high"}, en == 4'b0001);
    endtask

    // watch for a state that passes through the wrong leg during a skewed change
    logic leg_seen_other;
    always @(posedge clk) if (run && leg == 3'b100) leg_seen_other <= 1'b1;

    // watch for forced CCM after a restart
    logic force_seen;
    always @(posedge clk) if (force_ccm) force_seen <= 1'b1;

    initial begin
        // power-up reset asserts at once, outputs known
        #1 rst_n = 1'b0;
        #2;
        check("outputs known in reset", ((^{en, leg, dcm_mode, force_ccm, run}) !== 1'bx));
        check("stage off in reset", en == 4'b0000 && run == 1'b0);
        cycles(3);
        check("stage stays off while reset is held", en == 4'b0000);

        // release on a clock edge, start with one segment at 1.8 V
        #2 rst_n = 1'b1;
        cycles(8);
        check("one segment after reset", en == 4'b0001 && run == 1'b1);
        check("leg for 1.8 V", leg == 3'b010);
        check("no forced CCM at start", force_ccm == 1'b0);

        // continuous conduction for four cycles widens the stage
        cycles(10);
        check("four segments without DCM", en == 4'b1111 && dcm_mode == 1'b0);

        // while the start-up count runs, a window of four DCM cycles narrows it, by ea_high
        window_checks("the start-up window", 3, 6, 8);

        // DCM flags stop: back to four segments within a few cycles
        dcm_flag = 1'b0;
        cycles(7);
        check("four segments soon after DCM stops", en == 4'b1111 && dcm_mode == 1'b0);
        dcm_flag = 1'b1;
        cycles(40);

        // a change during soft start moves the leg without forced CCM
        s = 2'b11;
        cycles(8);
        check("change during soft start takes the new leg", leg == 3'b100);
        check("change during soft start without forced CCM", force_ccm == 1'b0);
        s = 2'b01;
        cycles(300);

        // after the start-up count, a full window of DCM narrows it, by ea_high
        dcm_flag = 1'b0;
        cycles(7);
        check("four segments again after the start-up count", en == 4'b1111 && dcm_mode == 1'b0);
        window_checks("a full window", 12, 12, 20);

        // 1.8 V to 1.2 V with s[0] falling 3 ns after s[1] rises: passes 11 (2.5 V) for 3 ns
        leg_seen_other = 1'b0;
        s[1] = 1'b1;
        #3 s[0] = 1'b0;
        cycles(8);
        check("skewed change, s[1] first, lands on 1.2 V", leg == 3'b001);
        check("skewed change, s[1] first, never selects 2.5 V", leg_seen_other == 1'b0);
        check("forced CCM with four segments after a change", force_ccm && en == 4'b1111 && !dcm_mode);
        cycles(50);
        check("forced CCM still held", force_ccm == 1'b1);
        cycles(20);
        check("forced CCM ends after 64 cycles", force_ccm == 1'b0);
        cycles(30);

        // back to 1.8 V through the other order: s[0] rises 3 ns before s[1] falls
        s[0] = 1'b1;
        #3 s[1] = 1'b0;
        cycles(8);
        check("skewed change, s[0] first, lands on 1.8 V", leg == 3'b010);
        check("skewed change, s[0] first, never selects 2.5 V", leg_seen_other == 1'b0);

        // 00 to 10 is the same level: no change event
        cycles(80);
        s = 2'b00;
        cycles(80);
        s = 2'b10;
        cycles(8);
        check("spare code keeps 1.2 V without forced CCM", leg == 3'b001 && !force_ccm);

        // 2.5 V
        cycles(80);
        s = 2'b11;
        cycles(8);
        check("leg for 2.5 V", leg == 3'b100);

        // reset in mid run asserts at once
        #4 rst_n = 1'b0;
        #1;
        check("reset asserts without a clock edge", en == 4'b0000 && run == 1'b0);

        // restart at 2.5 V with the output still charged: first state taken without forced CCM
        cycles(3);
        rst_n = 1'b1;
        force_seen = 1'b0;
        cycles(40);
        check("restart at 2.5 V with one segment", leg == 3'b100 && en == 4'b0001 && run == 1'b1);
        check("restart at 2.5 V without forced CCM", force_seen == 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish(failed != 0);
    end

endmodule
