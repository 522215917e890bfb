morbuck output error from error amplifier and divider mismatch

* supplies and bias
vavdd avdd 0 {vdd}
ibias avdd ibias 10u
xbias avdd 0 ibias ib_ea ib_pwm ib_zcd ib_ramp ib_ld ib_ss bias
vpwm ib_pwm 0 {vdd}
vzcd ib_zcd 0 {vdd}
vld ib_ld 0 {vdd}
vssb ib_ss 0 {vdd}

* valley reference, clock held low
vclk clk 0 0
vrun run 0 {vdd}
xramp avdd 0 clk run ib_ramp ramp valley top ramp_generator

* reference through its pin filter, soft start finished
vref vref_s 0 0.6
rref vref_s vref 1k
cref vref 0 10p
vss ss 0 {vdd}

* amplifier, compensation, divider and sense resistor as in the macro
xamp avdd 0 vref ss fb vc valley top run ib_ea error_amp
vdcm dcm 0 0
xcomp avdd 0 vsense fb vc dcm compensation
vleg0 leg0 0 {vdd}
vleg1 leg1 0 0
vleg2 leg2 0 0
xdiv 0 vsense fb leg0 leg1 leg2 feedback_divider
vdvdd dvdd 0 {vdd_core}
xdamp avdd 0 dvdd 0 vout vsense pin_damping

* The power stage is a servo outside the macro: VOUT follows VC about the ramp's middle
* with a gain of 10, so the amplifier's own gain sets the loop error.
eservo vout_s 0 vc valley 10
rservo vout_s vout 1
cservo vout 0 1n

.control
set noaskquit

* 1.2 V leg
op
let supply = v(avdd)
set supply = "$&supply"
let error = 100 * (v(vout) - 1.2) / 1.2
set error_1v2 = "$&error"

* 1.8 V leg
alter vleg0 dc = 0
alter vleg1 dc = $supply
op
let error = 100 * (v(vout) - 1.8) / 1.8
set error_1v8 = "$&error"

* 2.5 V leg
alter vleg1 dc = 0
alter vleg2 dc = $supply
op
let error = 100 * (v(vout) - 2.5) / 2.5
set error_2v5 = "$&error"

* worst magnitude of the three
echo "error_1v2_pct = $error_1v2"
echo "error_1v8_pct = $error_1v8"
echo "error_2v5_pct = $error_2v5"
let worst = abs($error_1v2)
if abs($error_1v8) > worst
  let worst = abs($error_1v8)
end
if abs($error_2v5) > worst
  let worst = abs($error_2v5)
end
echo "output_error_pct = $&worst"
.endc
.end
