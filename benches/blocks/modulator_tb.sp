modulator pulse width against VC

* supplies, bias and the 64 MHz clock at AVDD level
Vavdd avdd 0 {vdd}
Vagnd agnd 0 0
Iibias avdd ibias 10u
xbias avdd agnd ibias ib_ea ib_pwm ib_zcd ib_ramp ib_ld ib_ss bias
Vclk clk_src 0 pulse(0 {vdd} 5n 150p 150p 7.66n 15.625n)
Rclk clk_src clk 200
* RUN rises at 10 ns, as after reset, so TOP charges from below; with RUN high at the
* operating point, RAMP and TOP sit near AVDD and ngspice found no operating point at ss_cold
Vrun run 0 pwl(0 0 10n 0 10.1n {vdd})
Vforce force 0 0
Vtrip trip 0 0

* VC steps through low, middle and high duty
Vvc vc_src 0 pwl(0 {vc1} 100n {vc1} 100.1n {vc2} 200n {vc2} 200.1n {vc3})
Rvc vc_src vc 10k
Cvc vc 0 2p
.param vc1=0.95 vc2=1.30 vc3=1.65

xramp avdd agnd clk run ib_ramp ramp valley top ramp_generator
xpwm avdd agnd ramp vc ib_pwm off valley skip pwm_comparator
xtiming avdd agnd clk off trip force run hs_on ls_on dcm_flag wide agnd agnd skip gate_timing
Vwide wide 0 0
Chs hs_on 0 200f
Cls ls_on 0 200f

.control
save v(clk) v(ramp) v(vc) v(valley) v(off) v(hs_on) v(ls_on)
tran 10p 300n
meas tran high1 avg v(hs_on) from=68.0n to=99.25n
meas tran high2 avg v(hs_on) from=168.0n to=199.25n
meas tran high3 avg v(hs_on) from=268.0n to=299.25n
meas tran vc1 avg v(vc) from=68n to=99n
meas tran vc2 avg v(vc) from=168n to=199n
meas tran vc3 avg v(vc) from=268n to=299n
meas tran valley_v avg v(valley) from=50n to=100n
meas tran ramp_max max v(ramp) from=50n to=100n
meas tran ramp_min min v(ramp) from=50n to=100n
let span = ramp_max - ramp_min
let duty1 = high1 / 3.3
let duty2 = high2 / 3.3
let duty3 = high3 / 3.3
let expect1 = (vc1 - valley_v) / span
let expect2 = (vc2 - valley_v) / span
let expect3 = (vc3 - valley_v) / span
print duty1 expect1 duty2 expect2 duty3 expect3
wrdata modulator.dat v(clk) v(ramp) v(vc) v(off) v(hs_on) v(ls_on)
.endc
.end
