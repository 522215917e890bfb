error_amp testbench

* supplies and bias reference
vavdd avdd 0 {vdd}
ibias avdd ibias 10u
xbias avdd 0 ibias ib_ea ib_gm ib_clamp ib_run ib_ss ib_swing bias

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
vrunlow runlow_s 0 0
rrunlow runlow_s runlow 1k

* open-loop gain at 1.2 V output, VC/2 fed back and the test signal injected in series
* behind the ideal feedback source, so -VC/FB is the loaded gain with the DC loop closed
* (a 1 Gohm and 1 F loop break left the transient operating point with VC at AVDD at
* the slow crossings)
xamp avdd 0 vref ss fb vc valley top run ib_ea error_amp
cload vc 0 1p
efb fbd 0 vc 0 0.5
vinj fb fbd dc 0 ac 1

* transconductance with VC held
xgm avdd 0 vref ss fbgm vcgm valley top run ib_gm error_amp
vfbgm fbgm 0 dc 0.6 ac 1
vhold vcgm 0 1.2

* clamp with FB 100 mV above VREF
xclamp avdd 0 vref ss fbhi vcclamp valley top run ib_clamp error_amp
vfbhi fbhi 0 0.7
cclamp vcclamp 0 1p

* hold with RUN low and FB under VREF
xrun avdd 0 vref ss fblo vcrun valley top runlow ib_run error_amp
vfblo fblo 0 0.5
crun vcrun 0 1p

* soft start below VREF takes over
xss avdd 0 vref ssl fbss vcss valley top run ib_ss error_amp
vssl ssl_s 0 0.45
rssl ssl_s ssl 1k
efbss fbss 0 vcss 0 0.5
css vcss 0 1p

* upper swing with FB 100 mV under VREF
xswing avdd 0 vref ss fblo vcswing valley top run ib_swing error_amp
cswing vcswing 0 1p

.control
set noaskquit
save vc fb vcgm vhold#branch vcclamp vcrun vcss vcswing vavdd#branch valley
op
let offset = (v(vc)/2 - 0.6)*1000
let clampmv = (v(vcclamp) - v(valley))*1000
let runmv = (v(vcrun) - v(valley))*1000
let ssmv = (v(vcss)/2 - 0.45)*1000
let current = -i(vavdd)*1e6
echo "vc_dc = $&v(vc)"
echo "offset_mv = $&offset"
echo "clamp_mv = $&clampmv"
echo "run_hold_mv = $&runmv"
echo "ss_offset_mv = $&ssmv"
echo "vc_max = $&v(vcswing)"
echo "supply_ua = $&current"
ac dec 20 100 1g
let gain = -v(vc)/v(fb)
let gdb = db(gain)
let gph = 180/PI*cph(gain)
meas ac gain_db find gdb at=1k
meas ac gbw_mhz when gdb=0
meas ac ph_ugf find gph when gdb=0
let pm = 180 + ph_ugf
let gbw = gbw_mhz/1e6
echo "gbw_mhz = $&gbw"
echo "pm_deg = $&pm"
let gmv = abs(i(vhold))*1000
meas ac gm_ms find gmv at=100k
.endc
.end
