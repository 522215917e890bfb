morbuck error amplifier output clamp loop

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
vref vref 0 0.6
vss ss 0 {vdd}

* Output 8% high at the 1.2 V leg, so the amplifier pulls VC down onto its clamp. The
* output capacitor is an AC ground at the sense pin.
vout vsense 0 1.3
vleg0 leg0 0 {vdd}
vleg1 leg1 0 0
vleg2 leg2 0 0
vdcm dcm 0 0
xdiv 0 vsense fb leg0 leg1 leg2 feedback_divider

* The loop is broken at VC: the amplifier's output is driven by vdrive, and a copy of
* the network that loads VC (compensation, divider and comparator gates) by vload.
* The return ratio is the amplifier's output admittance times the load's impedance.
xamp avdd 0 vref ss fb vc valley top run ib_ea error_amp
rbreak vc vc_d 1e12
vdrive vc_d 0 dc 0 ac 1
xcomp avdd 0 vsense fb_l vc_l dcm compensation
xdivl 0 vsense fb_l leg0 leg1 leg2 feedback_divider
cgates vc_l 0 200f
vload vc_l 0 dc 0 ac 1
cfb fb 0 1f

.control
set noaskquit

* clamped operating point with the loop closed through the amplifier alone
op
let vc_clamp = v(vc)
let valley_v = v(valley)
set vc_clamp = "$&vc_clamp"
echo "vc_clamp_v = $&vc_clamp"
echo "valley_v = $&valley_v"

* drive VC at that point and hold the load copy there too
alter rbreak = 1m
alter vdrive dc = $vc_clamp
alter vload dc = $vc_clamp
ac dec 40 10k 2g
let loop = (-i(vdrive)) / (-i(vload))
let gdb = db(loop)
let gph = 180/PI*cph(loop)
meas ac clamp_fc when gdb=0 fall=last
meas ac clamp_ph find gph at=clamp_fc
let clamp_pm = 180 + clamp_ph
let fc_mhz = clamp_fc/1e6
meas ac clamp_dc_gain_db find gdb at=10k
echo "clamp_crossover_mhz = $&fc_mhz"
meas ac low_ph find gph at=10k
echo "clamp_phase_margin_deg = $&clamp_pm"
.endc
.end
