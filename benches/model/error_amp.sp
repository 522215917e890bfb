model parameter of the error_amp: DC gain

vavdd avdd 0 {vdd}
ibias avdd ibias 10u
xbias avdd 0 ibias ib_ea ib_pwm ib_zcd ib_ramp ib_ld ib_ss bias

* inputs through source resistance
vref vref_s 0 0.6
rref vref_s vref 1k
vss ss_s 0 1.5
rss ss_s ss 1k
vvalley valley_s 0 0.7
rvalley valley_s valley 1k
* the ramp top at tt, from ramp_generator, for the upper clamp
vtop top_s 0 1.75
rtop top_s top 1k
vrun run_s 0 {vdd}
rrun run_s run 1k

* VC/2 fed back with the test signal in series, so -VC/FB is the loaded gain with the DC
* loop closed, as in the error_amp block testbench
xamp avdd 0 vref ss fb vc valley top run ib_ea error_amp
cload vc 0 1p
efb fbd 0 vc 0 0.5
vinj fb fbd dc 0 ac 1

.control
ac dec 10 10 100k
let gain = mag(v(vc)/v(fb))
meas ac ea_gain find gain at=100
.endc
.end
