// morbuck real-number model

`timescale 1ns/1ps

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
    output logic       dcm_mode,
    output logic       force_ccm,
    output logic       run,
    output logic       dcm_flag,
    output logic       ea_high
);

    // board and package
    localparam real F_SW      = 64e6;
    localparam real T_SW      = 1.0 / F_SW;
    localparam real L_COIL    = 100e-9;
    localparam real R_COIL    = 1.34;
    localparam real C_OUT     = 100e-9;
    localparam real R_LX_PKG  = 0.05;     // one bond wire on LX
    localparam real R_PIN_PKG = 0.025;    // two bond wires each on PVIN and PGND

    // modulator and gate timing
    localparam real V_VALLEY  = 0.55;
    localparam real V_RAMP    = 1.0;
    localparam real T_MIN_ON  = 1.0e-9;   // set-dominant window of the PWM latch
    localparam real D_MAX     = 0.92;
    localparam real T_LS_OFF  = 1.2e-9;   // TRIP through gate_timing and the driver to the LS gate
    localparam real T_FLAG_NARROW = 1.2e-9;
    localparam real T_FLAG_WIDE   = 2.9e-9;
    localparam real I_FORCE   = -0.15;    // forced-CCM threshold with four segments
    localparam real V_TRIM_STEP = 8e-3;   // one 2 uA trim unit in the 4 kohm network, one segment
    localparam real V_ZCD_AT    = 1.8;    // output at which V_ZCD is measured

    // level detector
    localparam real V_HIGH_RISE = 0.327;
    localparam real V_HIGH_FALL = 0.273;

    // reference, soft start, divider and type-III network
    localparam real V_REF     = 0.6;
    localparam real SS_FAST   = 0.49e6;   // V/s, the pair's 3 uA into 5 pF, at most
    localparam real SS_KEEP   = 0.06e6;   // V/s, 0.3 uA into 5 pF
    localparam real SS_END    = 0.62;     // where the pair has steered its current away
    localparam real SS_TAU    = 0.86e-6;  // 5 pF over the degenerated pair's transconductance
    localparam real V_SHARE   = 0.05;     // width of the hand-over between SS and VREF (FB against SS, whole-circuit start)
    localparam real R1        = 40e3;
    localparam real R2        = 21e3;
    localparam real R2_DCM    = 115.5e3;  // series segment in the dcm setting
    localparam real R3        = 7.76e3;
    localparam real C1        = 5.8e-12;
    localparam real C2        = 0.3e-12;
    localparam real C3        = 2.56e-12;
    localparam real VC_MID    = 1.3;      // amplifier output at zero input
    localparam real V_CLAMP_LOW  = -0.015;
    localparam real V_CLAMP_HIGH = V_RAMP + 0.06;  // TOP, the ramp peak lifted by about 60 mV at tt
    localparam int  N_SUB     = 32;

    // parameters from the block testbenches, defaults from the model bench at tt
    real R_HS   = 4.864;
    real R_LS   = 3.862;
    real Q_G    = 13.42e-12;
    real T_DT   = 0.976e-9;
    real V_DT   = 0.766;
    real E_SW   = 22.8e-12;
    real T_ZCD  = 1.673e-9;
    real V_ZCD  = -0.2408;
    real K_ZCD  = 0.213;
    real T_BLANK = 1.593e-9;
    real I_AVDD = 1.467e-3;
    real I_DVDD = 37e-9;
    real A_EA   = 11165.0;
    real TRIM   = 16.0;

    // read one parameter
    task automatic take(input string name, inout real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given)) value = given;
        $display("param %s = %g", name, value);
    endtask

    initial begin
        take("R_HS", R_HS);
        take("R_LS", R_LS);
        take("Q_G", Q_G);
        take("T_DT", T_DT);
        take("V_DT", V_DT);
        take("E_SW", E_SW);
        take("T_ZCD", T_ZCD);
        take("V_ZCD", V_ZCD);
        take("K_ZCD", K_ZCD);
        take("T_BLANK", T_BLANK);
        take("I_AVDD", I_AVDD);
        take("I_DVDD", I_DVDD);
        take("A_EA", A_EA);
        take("TRIM", TRIM);
    end

    // width logic, unchanged
    logic [2:0] leg;
    width_select logic_core (
        .clk, .rst_n, .s, .dcm_flag, .ea_high,
        .en, .leg, .dcm_mode, .force_ccm, .run
    );

    // network state: capacitor voltages and the soft start
    real v_c1, v_c2, v_c3, ss;
    real i_coil;          // coil current at the clock edge

    // start in regulation when asked (+start_state=S +start_width=W), with the output at its target
    int start_state, start_width;
    initial begin
        vout = 0.0; i_coil = 0.0; ss = 0.0;
        v_c1 = 0.0; v_c2 = 0.0; v_c3 = 0.0;
        vc = V_VALLEY + V_CLAMP_LOW;
        il = 0.0; p_in = 0.0; p_out = 0.0;
        dcm_flag = 1'b0; ea_high = 1'b0;
        if ($value$plusargs("start_state=%d", start_state) &&
            $value$plusargs("start_width=%d", start_width)) begin
            logic_core.reset_sync  = 2'b11;
            logic_core.primed      = 3'b111;
            logic_core.s_meta      = 2'(start_state);
            logic_core.s_sync      = 2'(start_state);
            logic_core.s_last      = 2'(start_state);
            logic_core.state       = logic_core.level_of(2'(start_state));
            logic_core.dcm_sync    = 2'b00;
            logic_core.high_sync   = 2'b00;
            logic_core.state_valid = 1'b1;
            logic_core.dcm_run     = '0;
            logic_core.ccm_run     = '0;
            logic_core.hold        = '0;
            logic_core.startup     = '0;
            logic_core.force_ccm   = 1'b0;
            logic_core.width       = 2'(start_width);
            logic_core.dcm_setting = (start_width != 2);
            logic_core.dcm_mode    = (start_width != 2);
            logic_core.run         = 1'b1;
            logic_core.en          = start_width == 2 ? 4'b1111 : start_width == 1 ? 4'b0011 : 4'b0001;
            logic_core.leg         = logic_core.level_of(2'(start_state));
            vout = V_REF * (1.0 + R1 / leg_resistance(logic_core.level_of(2'(start_state))));
            ss   = 1.6;  // the running level of the testbenches, far above VREF
            v_c3 = vout - V_REF;
            v_c2 = V_REF - (V_VALLEY + 0.6);
            v_c1 = v_c2;
            vc   = V_VALLEY + 0.6;
        end
    end

    // bottom leg of the divider for each output level
    function automatic real leg_resistance(input logic [2:0] level);
        case (level)
            3'b010:  return R1 * V_REF / (1.8 - V_REF);
            3'b100:  return R1 * V_REF / (2.5 - V_REF);
            default: return R1 * V_REF / (1.2 - V_REF);
        endcase
    endfunction

    // mean of i^2 over a straight segment from a to b
    function automatic real square_mean(input real a, input real b);
        return (a * a + a * b + b * b) / 3.0;
    endfunction

    // one switching cycle
    always @(posedge clk) begin : cycle
        int   segments;
        real  r_hs, r_ls, r_l, duty, t_on, t_off, t_fall, t_tail, t_trip;
        real  slope_on, slope_off, slope_tail;
        real  i_peak, i_end, i_low, i_zcd, i_turn_off;
        real  charge, sq_hs, sq_ls, sq_l;
        real  p_cond, p_gate, p_switch, p_dead, p_diode, p_ctrl;
        real  v_start, v_end, reference, r2_now, r_leg, h, fb, i_r1, i_r3, i_leg, i_r2, i_fb;
        logic pulse, in_dcm, running, forced;

        // the logic's outputs are unknown until its reset has been taken
        running  = (run === 1'b1);
        forced   = (force_ccm === 1'b1);
        segments = (en[0] === 1'b1) + (en[1] === 1'b1) + (en[2] === 1'b1) + (en[3] === 1'b1);
        r_hs = (segments > 0) ? R_HS / segments + R_PIN_PKG : 1e9;
        r_ls = (segments > 0) ? R_LS / segments + R_PIN_PKG : 1e9;
        r_l  = R_COIL + R_LX_PKG;

        // duty from VC against the ramp; VC under VALLEY skips the pulse
        duty  = (vc - V_VALLEY) / V_RAMP;
        pulse = running && segments > 0 && (duty > 0.0 || forced);
        if (!pulse)             t_on = 0.0;
        else if (duty * T_SW < T_MIN_ON) t_on = T_MIN_ON;
        else if (duty > D_MAX)  t_on = D_MAX * T_SW;
        else                    t_on = duty * T_SW;
        t_off = T_SW - t_on;

        // rising current, high side on
        slope_on = (vin - vout - i_coil * (r_hs + r_l)) / L_COIL;
        slope_on = (vin - vout - (i_coil + 0.5 * slope_on * t_on) * (r_hs + r_l)) / L_COIL;
        i_peak = i_coil + slope_on * t_on;

        // Falling current. TRIP comes T_ZCD after the current crosses the threshold, but not before
        // the blanking after the LS command has passed, and the LS turns off T_LS_OFF after TRIP.
        slope_off = (vout + i_peak * (r_ls + r_l)) / L_COIL;
        if (slope_off < 1e3) slope_off = 1e3;
        i_zcd = forced ? I_FORCE * segments / 4.0
                          : (-V_ZCD + K_ZCD * (vout - V_ZCD_AT)
                             + (real'(trim) - TRIM) * V_TRIM_STEP) / R_LS;
        t_trip = t_on + (i_peak - i_zcd) / slope_off + T_ZCD;
        if (t_trip < t_on + T_BLANK) t_trip = t_on + T_BLANK;
        i_turn_off = i_peak - slope_off * (t_trip + T_LS_OFF - t_on);
        if (!running || segments == 0) i_turn_off = 0.0;
        t_fall = (i_peak - i_turn_off) / slope_off;
        if (t_fall < 0.0) begin
            t_fall = 0.0;
            i_turn_off = i_peak;
        end

        in_dcm = (t_fall < t_off);
        if (!in_dcm) begin
            // CCM: the low side conducts to the next edge
            t_fall = t_off;
            t_tail = 0.0;
            i_end  = i_peak - slope_off * t_off;
        end else begin
            // DCM: what is left after the low side turns off returns through a body diode or LX swings up
            slope_tail = (i_turn_off > 0.0) ? (vout + V_DT) / L_COIL : (vin - vout + V_DT) / L_COIL;
            t_tail = (i_turn_off > 0.0 ? i_turn_off : -i_turn_off) / slope_tail;
            if (t_fall + t_tail > t_off) t_tail = t_off - t_fall;
            i_end = 0.0;
        end

        // DCM flag: a trip early enough before the next edge, or a skipped cycle
        dcm_flag <= !pulse ||
                    (in_dcm && (T_SW - t_trip) >= (en[3] === 1'b1 ? T_FLAG_WIDE : T_FLAG_NARROW));

        // cycle mean and mean square of the coil current in each switch
        i_low  = in_dcm ? i_turn_off : i_end;
        charge = 0.5 * (i_coil + i_peak) * t_on + 0.5 * (i_peak + i_low) * t_fall
               + 0.5 * i_low * t_tail;
        il = charge / T_SW;
        sq_hs = square_mean(i_coil, i_peak) * t_on / T_SW;
        // the low side conducts outside the dead time, where the dead-time term takes over
        sq_ls = square_mean(i_peak, i_low) * (t_fall > T_DT ? t_fall - T_DT : 0.0) / T_SW;
        sq_l  = sq_hs + square_mean(i_peak, i_low) * t_fall / T_SW
              + square_mean(i_low, 0.0) * t_tail / T_SW;

        // losses of the cycle
        p_cond   = r_hs * sq_hs + r_ls * sq_ls + r_l * sq_l;
        p_gate   = pulse ? segments * Q_G * vin * F_SW : 0.0;
        p_switch = pulse ? E_SW * F_SW * segments / 4.0 : 0.0;
        p_dead   = (pulse && i_peak > 0.0) ? V_DT * i_peak * T_DT * F_SW : 0.0;
        p_diode  = (in_dcm && i_turn_off > 0.0) ? V_DT * 0.5 * i_turn_off * t_tail * F_SW : 0.0;
        p_ctrl   = running ? I_AVDD * vin + I_DVDD * vcore : 0.0;

        // output capacitor
        v_start = vout;
        v_end   = vout + (il - iload) * T_SW / C_OUT;
        if (v_end < 0.0) v_end = 0.0;
        p_out = 0.5 * (v_start + v_end) * iload;
        p_in  = p_out + p_cond + p_gate + p_switch + p_dead + p_diode + p_ctrl;
        vout   = v_end;
        i_coil = i_end;

        // soft start
        if (!running) ss = 0.0;
        else begin
            real pair_rate;
            pair_rate = (SS_END - ss) / SS_TAU;
            if (pair_rate > SS_FAST) pair_rate = SS_FAST;
            if (pair_rate < 0.0)     pair_rate = 0.0;
            ss = ss + (SS_KEEP + pair_rate) * T_SW;
        end
        // SS and VREF share the amplifier's reference side, so the lower one wins smoothly
        reference = V_REF - V_SHARE * $ln(1.0 + $exp((V_REF - ss) / V_SHARE));

        // type-III network around the amplifier, in sub-steps
        r2_now = (dcm_mode === 1'b0) ? R2 : R2 + R2_DCM;
        r_leg  = leg_resistance(leg);
        h = T_SW / N_SUB;
        for (int k = 0; k < N_SUB; k++) begin
            real v_now;
            v_now = v_start + (v_end - v_start) * (k + 0.5) / N_SUB;
            vc = (reference - v_c2 + VC_MID / A_EA) / (1.0 + 1.0 / A_EA);
            if (!running || vc < V_VALLEY + V_CLAMP_LOW) vc = V_VALLEY + V_CLAMP_LOW;
            if (vc > V_VALLEY + V_CLAMP_HIGH)        vc = V_VALLEY + V_CLAMP_HIGH;
            fb    = vc + v_c2;
            i_r1  = (v_now - fb) / R1;
            i_r3  = (v_now - fb - v_c3) / R3;
            i_leg = fb / r_leg;
            i_fb  = i_r1 + i_r3 - i_leg;
            i_r2  = (v_c2 - v_c1) / r2_now;
            v_c3  = v_c3 + i_r3 / C3 * h;
            v_c1  = v_c1 + i_r2 / C1 * h;
            v_c2  = v_c2 + (i_fb - i_r2) / C2 * h;
        end

        // level detector with hysteresis
        if (vc - V_VALLEY > V_HIGH_RISE)      ea_high <= 1'b1;
        else if (vc - V_VALLEY < V_HIGH_FALL) ea_high <= 1'b0;
    end

endmodule
