model parameters of the control blocks at 1.8 V, clocked at 64 MHz

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=15.625n t0=2n

* AVDD and DVDD are measured; PVIN feeds the segments' drivers apart
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_core}
vpvin pvin 0 {vdd}
vagnd agnd 0 0
rpgnd pgnd 0 25m

* references: VREF through 1 kohm and 10 pF, the bias current drawn from AVDD
vvref vref_src 0 0.6
rvref vref_src vref 1k
cvref vref 0 10p
iibias avdd ibias 10u

* clock at DVDD level, first rising edge at t0
vclk clk_src 0 pulse(0 {vdd_core} {t0} 100p 100p {period/2-100p} {period})
rclk clk_src clk 50

* logic outputs, inverted as the output bridges give them: four segments, the 1.8 V leg,
* the ccm setting, no forced CCM, running
ven_b en_b 0 0
vleg0_b leg0_b 0 {vdd_core}
vleg1_b leg1_b 0 0
vleg2_b leg2_b 0 {vdd_core}
vdcm_b dcm_mode_b 0 {vdd_core}
vforce_b force_ccm_b 0 {vdd_core}
vrun_b run_b 0 0

* mid trim code 10000
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd_core}

* output inverters on DVDD
xinv_en0 en0_d en_b dvdd agnd sg13g2_inv_1
xinv_en1 en1_d en_b dvdd agnd sg13g2_inv_1
xinv_en2 en2_d en_b dvdd agnd sg13g2_inv_1
xinv_en3 en3_d en_b dvdd agnd sg13g2_inv_1
xinv_leg0 leg0_d leg0_b dvdd agnd sg13g2_inv_1
xinv_leg1 leg1_d leg1_b dvdd agnd sg13g2_inv_1
xinv_leg2 leg2_d leg2_b dvdd agnd sg13g2_inv_1
xinv_dcm dcm_mode_d dcm_mode_b dvdd agnd sg13g2_inv_1
xinv_force force_ccm_d force_ccm_b dvdd agnd sg13g2_inv_1
xinv_run run_d run_b dvdd agnd sg13g2_inv_1

* level shifters up and down
xup_clk dvdd avdd agnd clk clk_a level_up
xup_en0 dvdd avdd agnd en0_d en0_a level_up_static
xup_en1 dvdd avdd agnd en1_d en1_a level_up_static
xup_en2 dvdd avdd agnd en2_d en2_a level_up_static
xup_en3 dvdd avdd agnd en3_d en3_a level_up_static
xup_leg0 dvdd avdd agnd leg0_d leg0_a level_up_static
xup_leg1 dvdd avdd agnd leg1_d leg1_a level_up_static
xup_leg2 dvdd avdd agnd leg2_d leg2_a level_up_static
xup_dcm dvdd avdd agnd dcm_mode_d dcm_mode_a level_up_static
xup_force dvdd avdd agnd force_ccm_d force_ccm_a level_up_static
xup_run dvdd avdd agnd run_d run_a level_up_static
xdown_dcm avdd dvdd agnd dcm_flag_a dcm_flag_d level_down
xdown_high avdd dvdd agnd ea_high_a ea_high_d level_down

* bias, reference path and modulator as in the top level
xbias avdd agnd ibias ib_ea ib_pwm ib_zcd ib_ramp ib_ld ib_ss bias
xsoft avdd agnd run_a ib_ss ss vref soft_start
xdivider agnd vsense fb leg0_a leg1_a leg2_a feedback_divider
xcomp avdd agnd vsense fb vc dcm_mode_a compensation
xea avdd agnd vref ss fb vc valley top run_a ib_ea error_amp
xramp avdd agnd clk_a run_a ib_ramp ramp valley top ramp_generator
xpwm avdd agnd ramp vc ib_pwm off valley skip pwm_comparator
xlevel avdd agnd vc valley ib_ld ea_high_a level_detector
xzcd avdd agnd dvdd lx pgnd vsense ls_on force_ccm_a trim0 trim1 trim2 trim3 trim4
+ en1_a en3_a ib_zcd trip zcd_comparator
xtiming avdd agnd clk_a off trip force_ccm_a run_a hs_on ls_on dcm_flag_a en3_a ilim lx skip gate_timing
rilim ilim agnd 1k
xdamp avdd agnd dvdd pgnd vout vsense pin_damping
vout vout 0 1.8

* four segments, a coil from the mean current into the held output
xseg0 pvin pgnd lx hs_on ls_on en0_a power_segment
xseg1 pvin pgnd lx hs_on ls_on en1_a power_segment
xseg2 pvin pgnd lx hs_on ls_on en2_a power_segment
xseg3 pvin pgnd lx hs_on ls_on en3_a power_segment
lcoil lx coil_r 100n
rcoil coil_r vout 1.34
ipreset 0 lx pwl(0 60m 10p 0)

* running levels of the soft start, VC and FB
.ic v(ss)=1.6 v(vc)=1.12 v(fb)=0.6

.save v(lx) v(vc) i(vavdd) i(vdvdd)
* a 50 ps step ceiling, not the 10 ps print step: the AVDD current moves by 0.3% at less than half the CPU
.tran 10p {t0+3*period} 0 50p

* third period; each supply current is negative into its source
.param tw1={t0+2*period} tw2={t0+3*period}
.meas tran avdd_source_a avg i(vavdd) from={tw1} to={tw2}
.meas tran dvdd_source_a avg i(vdvdd) from={tw1} to={tw2}

.end
