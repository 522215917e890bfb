// morbuck model at one operating point

`timescale 1ns/1ps

module efficiency_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] s;
    logic [4:0] trim;
    real        vin, vcore, iload, vout, il, vc, p_in, p_out;
    logic [3:0] en;
    logic       dcm_mode, force_ccm, run, dcm_flag, ea_high;

    morbuck_model dut (.*);

    always #7.8125 clk = ~clk;

    real run_us, window_us, e_in, e_out, v_sum;
    int  state, trim_code, cycles, dcm_cycles, segment_sum;
    initial begin
        if (!$value$plusargs("vin=%f", vin)) vin = 3.3;
        if (!$value$plusargs("vcore=%f", vcore)) vcore = 1.2;
        if (!$value$plusargs("iload=%f", iload)) iload = 0.06;
        if (!$value$plusargs("start_state=%d", state)) state = 1;
        if (!$value$plusargs("trim=%d", trim_code)) trim_code = 16;
        if (!$value$plusargs("run_us=%f", run_us)) run_us = 20.0;
        if (!$value$plusargs("window_us=%f", window_us)) window_us = 5.0;
        s = 2'(state);
        trim = 5'(trim_code);

        // settle, then sum power over the window
        #((run_us - window_us) * 1000.0);
        e_in = 0.0; e_out = 0.0; v_sum = 0.0;
        cycles = 0; dcm_cycles = 0; segment_sum = 0;
        repeat ($rtoi(window_us * 64.0)) begin
            @(posedge clk);
            #1;
            e_in  += p_in;
            e_out += p_out;
            v_sum += vout;
            cycles++;
            dcm_cycles  += dcm_flag;
            segment_sum += $countones(en);
        end

        $display("model_efficiency_pct = %.3f", 100.0 * e_out / e_in);
        $display("model_vout_v = %.4f", v_sum / cycles);
        $display("model_segments = %.2f", real'(segment_sum) / cycles);
        $display("model_dcm = %.3f", real'(dcm_cycles) / cycles);
        $finish;
    end

endmodule
