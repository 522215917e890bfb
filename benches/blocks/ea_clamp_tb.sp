* error_amp clamp level against VALLEY

.option method=gear reltol=1e-4
* 1 Gohm from every node to ground, as in the top level: without it the operating point of
* the amplifiers with VALLEY forced fails and falls back to a transient one
.option rshunt=1e9

* supplies and bias reference
vavdd avdd 0 {vdd}
ibias avdd ibias 10u
xbias avdd 0 ibias ib_run ib_stop ib_low ib_high ib_ramp ib_up bias

* VALLEY from the ramp generator, clock held low
vclk clk 0 0
vrun run 0 {vdd}
vstop stop 0 0
xramp avdd 0 clk run ib_ramp ramp valley top_ramp ramp_generator
cvalley valley 0 40f

* TOP, the upper clamp level, at the ramp top of tt: with its clock held low the generator's own
* TOP holds no peak
vtop top 0 1.75

* FB 100 mV above VREF, RUN high and RUN low
vref vref 0 0.6
vss ss 0 1.5
vfb fb 0 0.7
xrun avdd 0 vref ss fb vc_run valley top run ib_run error_amp
xstop avdd 0 vref ss fb vc_stop valley top stop ib_stop error_amp
cvc_run vc_run 0 1p
cvc_stop vc_stop 0 1p

* FB 100 mV under VREF, so the amplifier drives VC up onto its upper clamp at TOP
vfb_low fb_low 0 0.5
xup avdd 0 vref ss fb_low vc_up valley top run ib_up error_amp
cvc_up vc_up 0 1p

* ramp valley low and high, from the corner figures of ramp_generator
vvalley_low valley_low 0 0.66
vvalley_high valley_high 0 0.79
xlow avdd 0 vref ss fb vc_low valley_low top run ib_low error_amp
xhigh avdd 0 vref ss fb vc_high valley_high top run ib_high error_amp

.control
echo "ea_clamp_tb: operating point"
op
let clamp_run_mv = (v(vc_run) - v(valley))*1000
let clamp_stop_mv = (v(vc_stop) - v(valley))*1000
let clamp_valley_low_mv = (v(vc_low) - 0.66)*1000
let clamp_valley_high_mv = (v(vc_high) - 0.79)*1000
let valley_v = v(valley)
let clamp_upper_mv = (v(vc_up) - v(top))*1000
echo "valley_v = $&valley_v"
echo "clamp_run_mv = $&clamp_run_mv"
echo "clamp_stop_mv = $&clamp_stop_mv"
echo "clamp_valley_low_mv = $&clamp_valley_low_mv"
echo "clamp_valley_high_mv = $&clamp_valley_high_mv"
echo "clamp_upper_mv = $&clamp_upper_mv"
.endc
.end
