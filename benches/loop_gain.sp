morbuck loop gain around the averaged power stage

.param vout_set=1.2 iload=0.09

* state the width logic picks at this load
* 10 mA runs in DCM on one segment with the dcm setting, 90 mA in CCM on four segments.
.param dcm = {iload < 0.05 ? 1 : 0}
.param ccm = {1 - dcm}
.param rswitch = {dcm ? 4.4 : 1.1}
.param rload = {vout_set/iload}
.param leg0 = {vout_set < 1.5 ? vdd : 0}
.param leg1 = {vout_set >= 1.5 && vout_set < 2.1 ? vdd : 0}
.param leg2 = {vout_set >= 2.1 ? vdd : 0}

* PWM timing
* The duty is (VC less the ramp's start) over the ramp's amplitude, both read from a transient of
* ramp_generator at the corner before the operating point, so that the upper clamp of VC limits
* the duty as it does in the circuit. The clock is low at the operating point, and VALLEY is the
* generator's DC valley replica.
.param period=15.625n lcoil=100n
.param gdcm = {dcm*period/(2*lcoil)}

* supplies and bias
vavdd avdd 0 {vdd}
ibias avdd ibias 10u
xbias avdd 0 ibias ib_ea ib_gm ib_zcd ib_ramp ib_ld ib_ss bias
vzcd ib_zcd 0 {vdd}
vld ib_ld 0 {vdd}
vssb ib_ss 0 {vdd}

* valley reference
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 7.7125n 15.625n)
vrun run 0 {vdd}
* the generator starts at 10 ns, as it does from reset, with TOP charged from below
vrunr runr 0 pwl(0 0 10n 0 10.1n {vdd})
xramp avdd 0 clk runr ib_ramp ramp valley top_ramp ramp_generator
* PWM comparator input and wire on RAMP
cramp ramp 0 30f
* ramp amplitude, its start above VALLEY and the upper clamp level TOP, set from the transient,
* since TOP is held on a capacitor that only a running ramp charges
vramp_amp ramp_amp 0 1.0
vramp_off ramp_off 0 0
vtop top 0 1.8

* reference and soft start above it
vref vref_s 0 dc 0.6 ac 0
rref vref_s vref 1k noisy=0
cref vref 0 10p
vss ss 0 {vdd}

* error amplifier, compensation and divider
xamp avdd 0 vref ss fbi vc valley top run ib_ea error_amp
vdcm dcm_pin 0 {dcm*vdd}
xcomp avdd 0 vout fb vc dcm_pin compensation
vleg0 leg0_pin 0 {leg0}
vleg1 leg1_pin 0 {leg1}
vleg2 leg2_pin 0 {leg2}
xdiv 0 vout fb leg0_pin leg1_pin leg2_pin feedback_divider

* comparator and level detector inputs on VC
cvc vc 0 200f

* output error and setting, for the log
bverr verr 0 v = (v(vout) - {vout_set})/{vout_set}*100
vsetting setting 0 {dcm}

* loop breaks, series voltage injection at the amplifier input and at the sense pin
* The gate draws no current and the sense pin sees 100 nF against a 40 kohm network, so both
* ratios read the return ratio directly. Only one source carries the AC signal in each run.
vinjfb fbi fb dc 0 ac 1
vinjout vout vsense dc 0 ac 0

* half-period PWM delay, first-order Pade all-pass
evcbuf vcbuf 0 vc 0 1
rpade vcbuf vclp 1k
cpade vclp 0 {period/4/1k}
bvcd vcd 0 v = 2*v(vclp) - v(vcbuf)

* duty from the ramp comparison
bduty duty 0 v = max(min((v(vcd) - v(valley) - v(ramp_off))/v(ramp_amp), 1), 0)

* averaged switch, CCM with switch resistance or DCM averaged switch
bswitch 0 sw i = ccm*(vdd*v(duty) - v(sw))/rswitch
+ + gdcm*v(duty)*v(duty)*(vdd - v(sw))*(1 + (vdd - v(sw))/max(v(sw), 0.05))
rswdcm sw sw_r {dcm ? rswitch : 1m}

* bond wire, coil, output capacitor and load
llx sw_r lx_1 1n
rlx lx_1 lx_pad 50m
lcoil lx_pad coil_r {lcoil}
rcoil coil_r vload 1.34
cout vload cout_esr 100n
rout_esr cout_esr cout_esl 5m
lout_esl cout_esl 0 0.3n
rl vload 0 {rload}
lsense vload sense_1 1n
rsense sense_1 vsense 50m

* amplifier copy for gm, VC held half a volt above VALLEY
xgm avdd 0 vref ss fbgm vcgm valley top run ib_gm error_amp
vfbgm fbgm 0 dc 0.6 ac 1
evhold vhold_s 0 valley 0 1
vhold vhold_t vhold_s 0.5
rhold vhold_t vcgm 1m

* network copy for R1 parallel R3, FB and VC held
vdiv vdiv 0 dc {vout_set} ac 1
xcompr avdd 0 vdiv fbr vcr dcm_pin compensation
xdivr 0 vdiv fbr leg0_pin leg1_pin leg2_pin feedback_divider
vfbr fbr 0 0.6
vvcr vcr 0 1.0

.control
set noaskquit

* the ramp in the sixth cycle after RUN rises (CLK crosses 50% at 95.8 ns and 111.4 ns), when TOP
* has settled: it reads 55 to 56 mV over the peak at tt here and in the whole circuit
save ramp valley top_ramp
tran 20p 112n
meas tran ramp_start min v(ramp) from=96.5n to=99n
meas tran ramp_peak max v(ramp) from=100n to=111.6n
meas tran valley_mean avg v(valley) from=96n to=111.6n
meas tran top_mean avg v(top_ramp) from=96n to=111.6n
let ramp_amplitude_v = ramp_peak - ramp_start
let ramp_offset_v = ramp_start - valley_mean
echo "ramp_amplitude_v = $&ramp_amplitude_v"
echo "ramp_offset_v = $&ramp_offset_v"
let top_over_peak_mv = 1000 * (top_mean - ramp_peak)
echo "top_over_peak_mv = $&top_over_peak_mv"
alter vramp_amp dc = $&ramp_amplitude_v
alter vramp_off dc = $&ramp_offset_v
alter vtop dc = $&top_mean
destroy all

save vout vsense fb fbi vc valley duty verr setting vhold#branch vfbr#branch
op
echo "vout_dc = $&v(vout)"
echo "vc_dc = $&v(vc)"
echo "duty_dc = $&v(duty)"
echo "vout_error_pct = $&v(verr)"
echo "dcm_setting = $&v(setting)"

* break at FB
ac dec 40 1k 500meg
let loop = -v(fb)/v(fbi)
let gdb = db(loop)
let gph = 180/PI*cph(loop)
let gph = gph - 360*floor(gph/360) - 360
meas ac fb_fc when gdb=0 fall=last
meas ac fb_ph find gph at=fb_fc
let fb_pm = 180 + fb_ph
let fb_fcm = fb_fc/1e6
echo "fb_phase_margin_deg = $&fb_pm"
echo "fb_crossover_mhz = $&fb_fcm"

* gain margin at the first -180 degree crossing above crossover
* Without a crossing, the attenuation at the top of the sweep is printed as a lower bound.
let n = length(gph)
let fb_gm = -gdb[n-1]
let k = 1
while k < n
  if frequency[k] > fb_fc & gph[k] < -180 & gph[k-1] >= -180
    let fb_gm = -gdb[k]
    let k = n
  end
  let k = k + 1
end
echo "fb_gain_margin_db = $&fb_gm"

* loaded gain, gm times R1 parallel R3
let gmv = abs(i(vhold))
meas ac gm_s find gmv at=10k
let yr = real(i(vfbr))
meas ac gnet find yr at=100meg
let loaded = gm_s/gnet
echo "loaded_gain = $&loaded"

* break at the sense pin
alter @vinjfb[acmag] = 0
alter @vinjout[acmag] = 1
ac dec 40 1k 500meg
let loop = -v(vsense)/v(vout)
let gdb = db(loop)
let gph = 180/PI*cph(loop)
let gph = gph - 360*floor(gph/360) - 360
meas ac out_fc when gdb=0 fall=last
meas ac out_ph find gph at=out_fc
let out_pm = 180 + out_ph
let out_fcm = out_fc/1e6
echo "out_phase_margin_deg = $&out_pm"
echo "crossover_mhz = $&out_fcm"
let n = length(gph)
let out_gm = -gdb[n-1]
let k = 1
while k < n
  if frequency[k] > out_fc & gph[k] < -180 & gph[k-1] >= -180
    let out_gm = -gdb[k]
    let k = n
  end
  let k = k + 1
end
echo "out_gain_margin_db = $&out_gm"

* loop gain at the sense pin for the datasheet
wrdata loop_gain.dat gdb gph

* worst of the two breaks
let pm = ac1.fb_pm
if out_pm < pm
  let pm = out_pm
end
let gmargin = ac1.fb_gm
if out_gm < gmargin
  let gmargin = out_gm
end
echo "phase_margin_deg = $&pm"
echo "gain_margin_db = $&gmargin"

* output noise of the amplifier, divider, compensation and bias with the loop closed
* The averaged stage is noiseless, and so is the bench's reference filter.
* KLU has no noise analysis, so the sparse solver takes over here.
alter @vinjout[acmag] = 0
option sparse
delete all
noise v(vout) vref dec 20 100 10meg
let total_uv = 1e6*onoise_total
echo "output_noise_uv = $&total_uv"
setplot previous
wrdata output_noise.dat onoise_spectrum
* 20 points a decade from 100 Hz puts 1 MHz at index 80
let density_1mhz_nv = 1e9*onoise_spectrum[80]
echo "noise_density_1mhz_nv = $&density_1mhz_nv"
.endc
.end
