* modulator with VC held under and above the ramp valley

.option method=gear reltol=1e-4 rshunt=1e9
.param period=15.625n t_edge=2n

* supply, clock and run
vavdd avdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {t_edge} 100p 100p {period/2-100p} {period})
vrun run 0 pwl(0 0 1n 0 1.1n {vdd})
vlow low 0 0

* ramp generator, PWM comparator and gate timing, with VC at a fixed offset from VALLEY
.subckt modulator avdd clk run low hs_on ls_on dcm_flag ramp vc offset=0
iramp ib_ramp 0 10u
ipwm ib_pwm 0 10u
xramp avdd 0 clk run ib_ramp ramp valley top ramp_generator
cvalley valley 0 40f
evc vc_source 0 valley 0 1
voffset vc_offset vc_source {offset}
rvc vc_offset vc 10k
cvc vc 0 1p
xpwm avdd 0 ramp vc ib_pwm off valley skip pwm_comparator
xtiming avdd 0 clk off low low run hs_on ls_on dcm_flag low low low skip gate_timing
chs hs_on 0 200f
cls ls_on 0 200f
cflag dcm_flag 0 10f
.ends

xskip avdd clk run low hs_skip ls_skip flag_skip ramp_skip vc_skip modulator offset=-0.05
xmin avdd clk run low hs_min ls_min flag_min ramp_min vc_min modulator offset=0.1
xmid avdd clk run low hs_mid ls_mid flag_mid ramp_mid vc_mid modulator offset=0.4
xtop avdd clk run low hs_top ls_top flag_top ramp_top vc_top modulator offset=0.93

.control
save v(avdd) v(clk) v(hs_skip) v(hs_min) v(hs_mid) v(hs_top) v(flag_skip) v(flag_min) v(flag_mid) v(flag_top)
echo "pulse_skip_tb: four modulators, seven cycles"
tran 10p 113.4n

* high-side on time of each cycle and the flag 2 ns after the edge that ends it
let period = 15.625e-9
let t_edge = 2e-9
let vdd = mean(v(avdd))
let skip_on = vector(6)
let min_on = vector(6)
let mid_on = vector(6)
let top_off = vector(6)
let skip_flag = vector(6)
let min_flag = vector(6)
let k = 1
while k < 7
  let t1 = t_edge + k*period
  let t2 = t1 + period
  let t3 = t2 + 2e-9
  meas tran skip_avg avg v(hs_skip) from=$&t1 to=$&t2
  meas tran min_avg avg v(hs_min) from=$&t1 to=$&t2
  meas tran mid_avg avg v(hs_mid) from=$&t1 to=$&t2
  meas tran top_avg avg v(hs_top) from=$&t1 to=$&t2
  meas tran skip_level find v(flag_skip) at=$&t3
  meas tran min_level find v(flag_min) at=$&t3
  let skip_now = skip_avg/vdd*period*1e9
  let min_now = min_avg/vdd*period*1e9
  let mid_now = mid_avg/vdd*period*1e9
  let top_now = (1 - top_avg/vdd)*period*1e9
  let skip_on[k-1] = skip_now
  let min_on[k-1] = min_now
  let mid_on[k-1] = mid_now
  let top_off[k-1] = top_now
  let skip_flag[k-1] = skip_level
  let min_flag[k-1] = min_level
  echo "cycle $&k: on time $&skip_now / $&min_now / $&mid_now ns (skip / min / mid), top off time $&top_now ns, flag $&skip_level / $&min_level V (skip / min)"
  let k = k + 1
end

* summary over the six cycles
let skip_on_max_ns = vecmax(skip_on)
let skip_flag_min_v = vecmin(skip_flag)
let min_on_min_ns = vecmin(min_on)
let min_flag_max_v = vecmax(min_flag)
let mid_on_ns = mean(mid_on)
let top_off_ns = mean(top_off)
let top_duty_pct = 100*(1 - top_off_ns*1e-9/period)
echo "skip_on_max_ns = $&skip_on_max_ns"
echo "skip_flag_min_v = $&skip_flag_min_v"
echo "min_on_min_ns = $&min_on_min_ns"
echo "min_flag_max_v = $&min_flag_max_v"
echo "mid_on_ns = $&mid_on_ns"
echo "top_off_ns = $&top_off_ns"
echo "top_duty_pct = $&top_duty_pct"
.endc
.end
