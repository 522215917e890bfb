// Width logic around the model

`timescale 1ns/1ps

module logic_selfcheck_tb;

    localparam real PERIOD = 15.625;
    localparam int HISTORY = 8;
    // the DCM window: 16 cycles, and 4 while the start-up count of 192 cycles after run rises
    // still runs (two cycles of slack for the registers)
    localparam int WINDOW = 16;
    localparam int START_WINDOW = 4;
    localparam int STARTUP_AGE = 194;
    localparam int SETTLE_CYCLES = 1280;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] s = 2'b00;
    logic [4:0] trim = 5'd16;
    real        vin = 3.3;
    real        vcore = 1.2;
    real        iload = 0.09;
    real        vout, il, vc, p_in, p_out;
    logic [3:0] en;
    logic       dcm_mode, force_ccm, run, dcm_flag, ea_high;

    int checks = 0;
    int failures = 0;

    morbuck_model model (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // record one check
    task automatic check(input string what, input bit good, input realtime at);
        checks++;
        if (good) begin
            $display("ok %s", what);
        end else begin
            failures++;
            $display("FAIL %s at %0.3f ns", what, at);
        end
    endtask

    function automatic int segments(input logic [3:0] code);
        return code[0] + code[1] + code[2] + code[3];
    endfunction

    function automatic real level_of(input logic [1:0] code);
        return code == 2'b11 ? 2.5 : code == 2'b01 ? 1.8 : 1.2;
    endfunction

    function automatic logic [2:0] leg_of(input logic [1:0] code);
        return code == 2'b11 ? 3'b100 : code == 2'b01 ? 3'b010 : 3'b001;
    endfunction

    // Watch the logic against the model's own DCM flags, sampled mid-cycle, where they hold the
    // value that the next clock edge takes in. Through the two-flop synchroniser and the output
    // register, a width change seen at one sample acted on the flags of the samples 4 to 19 before
    // it, so the streaks are kept for eight cycles and one cycle of slack is allowed either way.
    int      dcm_streak[HISTORY];
    int      ccm_streak[HISTORY];
    int      run_age = 0;
    int      window = WINDOW;
    logic [3:0] en_last = 4'b0000;
    logic    force_last = 1'b0;

    int      early_narrowings, early_widenings, late_widenings, bad_outputs;
    realtime first_early_narrowing, first_early_widening, first_late_widening, first_bad_output;
    int      narrowings, widenings, leaves_four, enters_four;
    realtime first_narrowing, first_widening, last_leave, last_enter;

    function automatic int largest(input int first, input int second, input int third);
        int top = first > second ? first : second;
        return top > third ? top : third;
    endfunction

    always @(negedge clk) begin
        // shift the streaks
        for (int k = HISTORY - 1; k > 0; k--) begin
            dcm_streak[k] = dcm_streak[k - 1];
            ccm_streak[k] = ccm_streak[k - 1];
        end
        dcm_streak[0] = dcm_flag === 1'b1 ? dcm_streak[1] + 1 : 0;
        ccm_streak[0] = dcm_flag === 1'b0 ? ccm_streak[1] + 1 : 0;
        run_age = run === 1'b1 ? run_age + 1 : 0;

        // check the outputs against their legal sets
        if (run === 1'b1 ? !((en === 4'b0001 || en === 4'b0011 || en === 4'b1111) &&
                              dcm_mode === (en !== 4'b1111) && force_ccm !== 1'bx)
                         : !(run === 1'b0 && en === 4'b0000 && dcm_mode === 1'b1 && force_ccm === 1'b0)) begin
            if (bad_outputs++ == 0) first_bad_output = $realtime;
        end

        // log each width change
        if (en_last != 4'b0000 && en != 4'b0000 && en != en_last)
            $display("width %0d to %0d segments at %0.1f mA, %0.3f us", segments(en_last), segments(en),
                     iload * 1000.0, $realtime / 1000.0);

        // require a full window of DCM cycles before a narrowing
        window = run_age <= STARTUP_AGE ? START_WINDOW : WINDOW;
        if (en_last != 4'b0000 && en != 4'b0000 && segments(en) < segments(en_last)) begin
            if (narrowings++ == 0) first_narrowing = $realtime;
            if (largest(dcm_streak[3], dcm_streak[4], dcm_streak[5]) < window) begin
                if (early_narrowings++ == 0) first_early_narrowing = $realtime;
            end
        end

        // require a DCM window with ea_high, four CCM cycles or a state change before a widening
        if (en_last != 4'b0000 && en != 4'b0000 && segments(en) > segments(en_last)) begin
            if (widenings++ == 0) first_widening = $realtime;
            if (en == 4'b1111 ? !(force_ccm || force_last ||
                                  largest(ccm_streak[3], ccm_streak[4], ccm_streak[5]) >= 4)
                              : largest(dcm_streak[3], dcm_streak[4], dcm_streak[5]) < window) begin
                if (early_widenings++ == 0) first_early_widening = $realtime;
            end
        end
        // count the steps out of and into four segments
        if (en_last == 4'b1111 && en != 4'b1111 && en != 4'b0000) begin
            leaves_four++;
            last_leave = $realtime;
        end
        if (en_last != 4'b1111 && en_last != 4'b0000 && en == 4'b1111) begin
            enters_four++;
            last_enter = $realtime;
        end

        // expect four segments once four CCM cycles have passed the synchroniser
        if (run_age >= 12 && ccm_streak[5] >= 4 && en !== 4'b1111) begin
            if (late_widenings++ == 0) first_late_widening = $realtime;
        end

        en_last = en;
        force_last = force_ccm;
    end

    task automatic begin_phase();
        early_narrowings = 0;
        early_widenings = 0;
        late_widenings = 0;
        bad_outputs = 0;
        narrowings = 0;
        widenings = 0;
        leaves_four = 0;
        enters_four = 0;
    endtask

    task automatic end_phase(input string phase);
        check({phase, ": narrowing only after a DCM window (16 cycles, 4 in the start-up count)"}, early_narrowings == 0, first_early_narrowing);
        check({phase, ": widening only after 4 CCM cycles, a DCM window or a state change"},
              early_widenings == 0, first_early_widening);
        check({phase, ": four segments by the fifth CCM cycle"}, late_widenings == 0, first_late_widening);
        check({phase, ": enables, setting and run agree"}, bad_outputs == 0, first_bad_output);
    endtask

    // average the output over some cycles
    real vout_mean;
    task automatic watch_vout(input int count);
        real total = 0.0;
        repeat (count) begin
            @(negedge clk);
            total += vout;
        end
        vout_mean = total / count;
    endtask

    // Assert reset between clock edges, hold it, load the pins and release between edges.
    // Every restart checks that the outputs reset without a clock edge.
    task automatic reset_into(input string name, input logic [1:0] code, input real load, input int hold);
        int held_wrong = 0;
        @(posedge clk);
        #4 rst_n = 1'b0;
        #1;
        check({name, ": outputs reset at once"},
              en === 4'b0000 && run === 1'b0 && force_ccm === 1'b0 && dcm_mode === 1'b1 &&
              model.logic_core.leg === 3'b001, $realtime);
        s = code;
        iload = load;
        repeat (hold) begin
            @(negedge clk);
            if (!(en === 4'b0000 && run === 1'b0 && force_ccm === 1'b0)) held_wrong++;
        end
        check({name, ": outputs held while reset is low"}, held_wrong == 0, $realtime);
        @(posedge clk);
        #4 rst_n = 1'b1;
    endtask

    // check run, the first width, forced CCM and regulation after a release
    task automatic start_checks(input string name, input logic [1:0] code);
        int waited = 0;
        int forced = 0;
        realtime released = $realtime;
        realtime forced_at = $realtime;
        while (run !== 1'b1 && waited < 16) begin
            @(negedge clk);
            waited++;
        end
        check($sformatf("%s: run %0d cycles after release", name, waited), run === 1'b1 && waited <= 8,
              $realtime);
        check({name, ": one segment in the first run cycle"}, en === 4'b0001, $realtime);
        repeat (400) begin
            @(negedge clk);
            if (force_ccm !== 1'b0 && forced++ == 0) forced_at = $realtime;
        end
        check({name, ": no forced CCM in 400 cycles after reset"}, forced == 0, forced_at);
        while ($realtime < released + SETTLE_CYCLES * PERIOD) @(negedge clk);
        watch_vout(64);
        check($sformatf("%s: regulates at %0.1f V (%0.4f V)", name, level_of(code), vout_mean),
              vout_mean > 0.98 * level_of(code) && vout_mean < 1.02 * level_of(code), $realtime);
    endtask

    // move the load by equal steps at each clock edge
    task automatic ramp(input real from, input real to, input int count);
        for (int cycle = 1; cycle <= count; cycle++) begin
            @(posedge clk);
            #2 iload = from + (to - from) * cycle / count;
        end
    endtask

    // slow load sweep through the DCM boundary and back
    task automatic sweep(input string name, input logic [1:0] code);
        begin_phase();
        reset_into(name, code, 0.09, 8);
        start_checks(name, code);
        end_phase({name, " start"});
        check({name, ": four segments at 90 mA"}, en === 4'b1111, $realtime);

        begin_phase();
        ramp(0.09, 0.005, 2560);
        repeat (640) @(negedge clk);
        check($sformatf("%s falling load: leaves four segments once (%0d)", name, leaves_four),
              leaves_four == 1, last_leave);
        check($sformatf("%s falling load: never widens (%0d narrowings)", name, narrowings),
              widenings == 0, first_widening);
        end_phase({name, " falling load"});

        begin_phase();
        ramp(0.005, 0.09, 2560);
        repeat (640) @(negedge clk);
        check($sformatf("%s rising load: returns to four segments once (%0d)", name, enters_four),
              enters_four == 1, last_enter);
        check($sformatf("%s rising load: never narrows (%0d widenings)", name, widenings),
              narrowings == 0, first_narrowing);
        check({name, ": four segments at 90 mA again"}, en === 4'b1111, $realtime);
        end_phase({name, " rising load"});
    endtask

    // Load steps: the narrowing waits for a full window of DCM flags and the widening follows
    // four CCM flags, counted from the model's first flag of the new kind after the step.
    task automatic load_steps(input string name, input logic [1:0] code);
        int waited, flagged;
        begin_phase();
        reset_into(name, code, 0.09, 8);
        start_checks(name, code);

        @(posedge clk);
        #2 iload = 0.01;
        waited = 0;
        flagged = -1;
        while (en === 4'b1111 && waited < 200) begin
            @(negedge clk);
            waited++;
            if (flagged >= 0) flagged++;
            else if (dcm_flag === 1'b1) flagged = 0;
        end
        check($sformatf("%s: narrows %0d cycles after a step to 10 mA, at most 64", name, waited),
              waited <= 64, $realtime);
        check($sformatf("%s: narrows %0d cycles after the first DCM flag, at least 19", name, flagged),
              flagged >= 19, $realtime);
        repeat (640) @(negedge clk);

        @(posedge clk);
        #2 iload = 0.09;
        waited = 0;
        flagged = -1;
        while (en !== 4'b1111 && waited < 200) begin
            @(negedge clk);
            waited++;
            if (flagged >= 0) flagged++;
            else if (dcm_flag === 1'b0) flagged = 0;
        end
        check($sformatf("%s: four segments %0d cycles after a step to 90 mA, at most 64", name, waited),
              waited <= 64, $realtime);
        check($sformatf("%s: four segments %0d cycles after the first CCM flag, at most 8", name, flagged),
              flagged >= 0 && flagged <= 8, $realtime);
        repeat (640) @(negedge clk);
        end_phase(name);
    endtask

    // move the pins a few ns apart in the given order, then watch forced CCM and the output
    task automatic change(input string name, input logic [1:0] code, input bit s1_first);
        real from_level = level_of(s);
        real to_level = level_of(code);
        realtime moved;
        int rises = 0;
        int first_cycle = -1;
        int length = 0;
        int narrow_forced = 0;
        logic forced_before = force_ccm;
        logic [3:0] en_before = en;
        real low = 1.0e9;
        real high = -1.0e9;
        realtime outside;
        int other_legs = 0;
        logic [2:0] from_leg = leg_of(s);
        logic [2:0] to_leg = leg_of(code);

        // The first pin moves 1.5 ns before a clock edge, so the synchroniser takes in the
        // code between the two levels once.
        begin_phase();
        @(posedge clk);
        #(PERIOD - 1.5) moved = $realtime;
        outside = moved;
        if (s1_first) begin
            s[1] = code[1];
            #3 s[0] = code[0];
        end else begin
            s[0] = code[0];
            #3 s[1] = code[1];
        end

        for (int cycle = 1; cycle <= 320; cycle++) begin
            @(negedge clk);
            if (force_ccm === 1'b1 && forced_before !== 1'b1) begin
                rises++;
                if (first_cycle < 0) first_cycle = cycle;
            end
            if (force_ccm === 1'b1 && rises == 1) length++;
            if (force_ccm === 1'b1 && forced_before === 1'b1 && !(en === 4'b1111 && dcm_mode === 1'b0))
                narrow_forced++;
            forced_before = force_ccm;
            if (model.logic_core.leg !== from_leg && model.logic_core.leg !== to_leg) other_legs++;
            if (vout < low) low = vout;
            if (vout > high) high = vout;
            if (vout < 0.98 * to_level || vout > 1.02 * to_level) outside = $realtime;
        end
        check($sformatf("%s: one forced CCM event (%0d)", name, rises), rises == 1, moved);
        check($sformatf("%s: forced CCM %0d cycles after the pins", name, first_cycle),
              first_cycle >= 3 && first_cycle <= 6, moved);
        check($sformatf("%s: forced CCM for %0d cycles", name, length), length >= 60 && length <= 68, moved);
        check($sformatf("%s: four segments and the ccm setting while forced, from %0d", name, segments(en_before)),
              narrow_forced == 0, moved);

        check({name, ": divider leg only at the two levels"}, other_legs == 0, moved);

        // follow the output to the end of the settling time
        while ($realtime < moved + SETTLE_CYCLES * PERIOD) begin
            @(negedge clk);
            if (vout < low) low = vout;
            if (vout > high) high = vout;
            if (vout < 0.98 * to_level || vout > 1.02 * to_level) outside = $realtime;
        end
        // the specification bounds the settling of a change from 1.8 to 1.2 V alone
        if (from_level == 1.8 && to_level == 1.2)
            check($sformatf("%s: within 2%% of 1.2 V %0.2f us after the pins, at most 2 us (output %0.3f to %0.3f V)",
                            name, (outside - moved) / 1000.0, low, high),
                  outside - moved <= 2000.0, outside);
        else
            $display("%s: within 2%% of %0.1f V %0.2f us after the pins (output %0.3f to %0.3f V)",
                     name, to_level, (outside - moved) / 1000.0, low, high);
        watch_vout(64);
        check($sformatf("%s: regulates at %0.1f V (%0.4f V)", name, to_level, vout_mean),
              vout_mean > 0.98 * to_level && vout_mean < 1.02 * to_level, $realtime);
        end_phase(name);
    endtask

    initial begin
        // slow sweeps in each state
        sweep("1.2 V sweep", 2'b00);
        sweep("1.8 V sweep", 2'b01);
        sweep("2.5 V sweep", 2'b11);

        // load steps
        load_steps("1.8 V load steps", 2'b01);

        // state changes in both pin orders, at 60 mA
        begin_phase();
        reset_into("changes start", 2'b01, 0.06, 8);
        start_checks("changes start", 2'b01);
        end_phase("changes start");
        change("1.8 to 1.2 V, S1 first through 11", 2'b10, 1'b1);
        change("1.2 to 1.8 V, S0 first through 11", 2'b01, 1'b0);
        change("1.8 to 1.2 V, S0 first through 00", 2'b10, 1'b0);
        change("1.2 to 1.8 V, S1 first through 00", 2'b01, 1'b1);

        // the same at 15 mA, where the stage is narrow when the pins move
        iload = 0.015;
        repeat (1280) @(negedge clk);
        check("narrow stage at 15 mA before the changes", en === 4'b0001 || en === 4'b0011, $realtime);
        change("1.8 to 2.5 V", 2'b11, 1'b1);
        change("2.5 to 1.2 V, S1 first through 01", 2'b00, 1'b1);
        change("1.2 to 2.5 V, S0 first through 01", 2'b11, 1'b0);
        change("2.5 to 1.2 V, S0 first through 10", 2'b00, 1'b0);

        // reset in the forced CCM after a change, restart in another state
        @(posedge clk);
        #2 s = 2'b01;
        repeat (20) @(negedge clk);
        check("forced CCM before the reset", force_ccm === 1'b1, $realtime);
        begin_phase();
        reset_into("reset in forced CCM", 2'b11, 0.04, 10);
        start_checks("reset in forced CCM", 2'b11);
        end_phase("reset in forced CCM");

        // 5 ns reset pulse between two edges at full load
        iload = 0.09;
        repeat (640) @(negedge clk);
        check("four segments before the short reset", en === 4'b1111, $realtime);
        begin_phase();
        @(posedge clk);
        #4 rst_n = 1'b0;
        #1;
        check("short reset: outputs reset at once",
              en === 4'b0000 && run === 1'b0 && force_ccm === 1'b0 && dcm_mode === 1'b1 &&
              model.logic_core.leg === 3'b001, $realtime);
        #4 rst_n = 1'b1;
        start_checks("short reset", 2'b11);
        repeat (640) @(negedge clk);
        check("short reset: four segments at 90 mA", en === 4'b1111, $realtime);
        end_phase("short reset");

        $display("selfcheck done: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
