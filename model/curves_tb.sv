// morbuck model records: load sweep and start-up

`timescale 1ns/1ps

module curves_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] s;
    logic [4:0] trim;
    real        vin, vcore, iload, vout, il, vc, p_in, p_out;
    logic [3:0] en;
    logic       dcm_mode, force_ccm, run, dcm_flag, ea_high;

    morbuck_model dut (.*);

    always #7.8125 clk = ~clk;

    // load points of the sweep, mA
    real loads [] = '{1.0, 2.0, 3.0, 5.0, 7.0, 10.0, 12.0, 15.0, 20.0, 25.0, 30.0, 35.0, 40.0,
                      45.0, 50.0, 55.0, 60.0, 65.0, 70.0, 75.0, 80.0, 85.0, 90.0};

    int  state, trim_code, changes;
    real dwell_us, window_us, startup_us, e_in, e_out, v_sum, segment_sum, dcm_sum;
    logic [3:0] en_last;

    // count width changes over the whole record
    always @(posedge clk) begin
        if (run && en_last != 4'b0000 && en != en_last) changes++;
        en_last <= en;
    end

    // one load point: dwell, then sum over the window
    task automatic point(input real load_ma, input string direction);
        iload = load_ma * 1e-3;
        #((dwell_us - window_us) * 1000.0);
        e_in = 0.0; e_out = 0.0; v_sum = 0.0; segment_sum = 0.0; dcm_sum = 0.0;
        repeat ($rtoi(window_us * 64.0)) begin
            @(posedge clk);
            #1;
            e_in  += p_in;
            e_out += p_out;
            v_sum += vout;
            segment_sum += $countones(en);
            dcm_sum += dcm_flag;
        end
        $display("sweep %s %.1f %.3f %.4f %.2f %.3f %0d", direction, load_ma, 100.0 * e_out / e_in,
                 v_sum / $rtoi(window_us * 64.0), segment_sum / $rtoi(window_us * 64.0),
                 dcm_sum / $rtoi(window_us * 64.0), dcm_mode);
    endtask

    initial begin
        if (!$value$plusargs("vin=%f", vin)) vin = 3.3;
        if (!$value$plusargs("vcore=%f", vcore)) vcore = 1.2;
        if (!$value$plusargs("state=%d", state)) state = 1;
        if (!$value$plusargs("trim=%d", trim_code)) trim_code = 16;
        if (!$value$plusargs("dwell_us=%f", dwell_us)) dwell_us = 12.0;
        if (!$value$plusargs("window_us=%f", window_us)) window_us = 4.0;
        if (!$value$plusargs("startup_us=%f", startup_us)) startup_us = 6.0;
        s = 2'(state);
        trim = 5'(trim_code);
        iload = 0.02;
        changes = 0;
        en_last = 4'b0000;

        // start from reset at 20 mA, the output traced every 10 ns
        #100 rst_n = 1'b1;
        repeat ($rtoi(startup_us * 100.0)) begin
            #10;
            $display("start %.3f %.5f %.5f %0d", ($realtime - 100.0) * 1e-3, vout, il, $countones(en));
        end

        // sweep up and down
        changes = 0;
        foreach (loads[k]) point(loads[k], "up");
        for (int k = loads.size() - 2; k >= 0; k--) point(loads[k], "down");
        $display("width_changes %0d", changes);
        $finish;
    end

endmodule
