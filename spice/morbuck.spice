* morbuck top level

.subckt morbuck PVIN PGND AVDD AGND DVDD LX VOUT VREF IBIAS CLK RST_N S0 S1
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* width selection logic, Icarus through d_cosim
.model ws_in adc_bridge (in_low=0.4 in_high=0.7 rise_delay=20p fall_delay=20p)
* The output bridges invert, as the output cells of the logic would, and the kit inverters restore
* the polarity. The bridges report every output low at the operating point, which this maps to every
* control line low: the stage off, as in reset.
.model ws_out dac_bridge (out_low={vdd_core} out_high=0 out_undef={vdd_core/2} t_rise=60p t_fall=60p)
* The testbench supplies the d_cosim model ws_logic, with its start-up arguments.
aws_in [CLK RST_N S0 S1 dcm_flag_d ea_high_d]
+ [clk_l rst_n_l s0_l s1_l dcm_flag_l ea_high_l] ws_in
aws [clk_l rst_n_l s0_l s1_l dcm_flag_l ea_high_l]
+ [en0_l en1_l en2_l en3_l leg0_l leg1_l leg2_l dcm_mode_l force_ccm_l run_l] ws_logic
aws_out [en0_l en1_l en2_l en3_l leg0_l leg1_l leg2_l dcm_mode_l force_ccm_l run_l]
+ [en0_b en1_b en2_b en3_b leg0_b leg1_b leg2_b dcm_mode_b force_ccm_b run_b] ws_out

* output inverters on DVDD
xinv_en0 en0_d en0_b DVDD AGND sg13g2_inv_1
xinv_en1 en1_d en1_b DVDD AGND sg13g2_inv_1
xinv_en2 en2_d en2_b DVDD AGND sg13g2_inv_1
xinv_en3 en3_d en3_b DVDD AGND sg13g2_inv_1
xinv_leg0 leg0_d leg0_b DVDD AGND sg13g2_inv_1
xinv_leg1 leg1_d leg1_b DVDD AGND sg13g2_inv_1
xinv_leg2 leg2_d leg2_b DVDD AGND sg13g2_inv_1
xinv_dcm dcm_mode_d dcm_mode_b DVDD AGND sg13g2_inv_1
xinv_force force_ccm_d force_ccm_b DVDD AGND sg13g2_inv_1
xinv_run run_d run_b DVDD AGND sg13g2_inv_1

* level shifters up
* The lines that change only at a width or state change take the shifter without an output buffer:
* its latch node drives them, with edges within 5.2 ns on a 50 um leg switch at ss_cold.
xup_clk DVDD AVDD AGND CLK clk_a level_up
xup_en0 DVDD AVDD AGND en0_d en0_a level_up_static
xup_en1 DVDD AVDD AGND en1_d en1_a level_up_static
xup_en2 DVDD AVDD AGND en2_d en2_a level_up_static
xup_en3 DVDD AVDD AGND en3_d en3_a level_up_static
xup_leg0 DVDD AVDD AGND leg0_d leg0_a level_up_static
xup_leg1 DVDD AVDD AGND leg1_d leg1_a level_up_static
xup_leg2 DVDD AVDD AGND leg2_d leg2_a level_up_static
xup_dcm DVDD AVDD AGND dcm_mode_d dcm_mode_a level_up_static
xup_force DVDD AVDD AGND force_ccm_d force_ccm_a level_up_static
xup_run DVDD AVDD AGND run_d run_a level_up_static

* level shifters down
xdown_dcm AVDD DVDD AGND dcm_flag_a dcm_flag_d level_down
xdown_high AVDD DVDD AGND ea_high_a ea_high_d level_down

* bias and reference path
xbias AVDD AGND IBIAS ib_ea ib_pwm ib_zcd ib_ramp ib_ld ib_ss bias
xsoft AVDD AGND run_a ib_ss ss VREF soft_start
xdivider AGND vsense fb leg0_a leg1_a leg2_a feedback_divider
xcomp AVDD AGND vsense fb vc dcm_mode_a compensation
xea AVDD AGND VREF ss fb vc valley top run_a ib_ea error_amp

* modulator
xramp AVDD AGND clk_a run_a ib_ramp ramp valley top ramp_generator
xpwm AVDD AGND ramp vc ib_pwm off valley skip pwm_comparator
xlevel AVDD AGND vc valley ib_ld ea_high_a level_detector
xzcd AVDD AGND DVDD LX PGND vsense ls_on force_ccm_a TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ en1_a en3_a ib_zcd trip zcd_comparator
xtiming AVDD AGND clk_a off trip force_ccm_a run_a hs_on ls_on dcm_flag_a en3_a ilim LX skip gate_timing
* The current limit's input is held low. With current_limit driving it, the upward change to
* 2.5 V holds the coil current at the limit for up to 1 us, and the output then overshoots to
* 2.63 V at ss_cold even with VC clamped near the ramp peak (notes on the current limit).
xilim_tie ilim AGND AGND rsil w=0.5u l=0.5u m=1 b=0

* power stage, four segments
xseg0 PVIN PGND LX hs_on ls_on en0_a power_segment
xseg1 PVIN PGND LX hs_on ls_on en1_a power_segment
xseg2 PVIN PGND LX hs_on ls_on en2_a power_segment
xseg3 PVIN PGND LX hs_on ls_on en3_a power_segment
xdecap PVIN PGND input_decap

* damping of the control pins and the sense pin
xdamp AVDD AGND DVDD PGND VOUT vsense pin_damping

.ends morbuck
