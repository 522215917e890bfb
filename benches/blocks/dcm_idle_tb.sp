* gate_timing DCM flag against the ZCD trip time before the set edge

.option method=gear reltol=1e-4 rshunt=1e9
.param period=15.625n t_edge=2n
.param idle_step=0.1n idle_first=-0.3n

* supply, clock and run
vavdd avdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {t_edge} 100p 100p {period/2-100p} {period})
vrun run 0 pwl(0 0 1n 0 1.1n {vdd})
vforce force_ccm 0 0
vlow low 0 0

* comparator OFF, high from 5 ns after each clock edge to 0.5 ns after the next
voff off 0 pulse(0 {vdd} {t_edge+5n} 100p 100p {period-4.6n} {period})

* TRIP one step earlier before each clock edge
vtrip trip 0 pulse(0 {vdd} {t_edge+period-idle_first-50p} 100p 100p 1n {period-idle_step})

* two segments and four segments, no skip, LX low
vnarrow narrow 0 0
vwide wide 0 {vdd}
xnarrow avdd 0 clk off trip force_ccm run hs_narrow ls_narrow flag_narrow narrow low low low gate_timing
xwide avdd 0 clk off trip force_ccm run hs_wide ls_wide flag_wide wide low low low gate_timing
chs_narrow hs_narrow 0 60f
cls_narrow ls_narrow 0 60f
chs_wide hs_wide 0 60f
cls_wide ls_wide 0 60f
cflag_narrow flag_narrow 0 10f
cflag_wide flag_wide 0 10f

.control
save v(avdd) v(trip) v(xnarrow.pwm) v(flag_narrow) v(flag_wide)
echo "dcm_idle_tb: 36 cycles, idle time stepped by 0.1 ns"
tran 20p 600n

* idle is TRIP rising to the PWM latch set of the next cycle; the flag is read 3 ns after the edge
* take the half level from AVDD, since a .param is no vector here
meas tran avdd_v find v(avdd) at=1n
let half = avdd_v/2
let threshold_narrow = 0
let threshold_wide = 0
let changes_narrow = 0
let changes_wide = 0
let last_narrow = 0
let last_wide = 0
let k = 0
while k < 36
  let from_time = 2e-9 + (k+1)*15.625e-9 - 4e-9
  let at_time = from_time + 7e-9
  meas tran trip_time when v(trip)=half rise=1 from=$&from_time
  meas tran set_time when v(xnarrow.pwm)=half rise=1 from=$&from_time
  meas tran flag_n find v(flag_narrow) at=$&at_time
  meas tran flag_w find v(flag_wide) at=$&at_time
  let idle = set_time - trip_time
  let high_n = flag_n gt half
  let high_w = flag_w gt half
  if high_n ne last_narrow
    let changes_narrow = changes_narrow + 1
    if high_n
      let threshold_narrow = idle
    end
  end
  if high_w ne last_wide
    let changes_wide = changes_wide + 1
    if high_w
      let threshold_wide = idle
    end
  end
  let last_narrow = high_n
  let last_wide = high_w
  let idle_ns = idle*1e9
  echo "idle $&idle_ns ns: narrow $&high_n wide $&high_w"
  let k = k + 1
end

* first idle time with the flag set, and the number of flag changes (one when monotonic)
let idle_threshold_narrow_ns = threshold_narrow*1e9
let idle_threshold_wide_ns = threshold_wide*1e9
echo "idle_threshold_narrow_ns = $&idle_threshold_narrow_ns"
echo "idle_threshold_wide_ns = $&idle_threshold_wide_ns"
echo "flag_changes_narrow = $&changes_narrow"
echo "flag_changes_wide = $&changes_wide"
.endc
.end
