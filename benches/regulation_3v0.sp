morbuck at 2.5 V and 90 mA from the lowest supply, 3.0 V

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* logic starts in regulation at 2.5 V with four segments, in CCM
.model ws_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/width_select.vvp" "+start_state=3" "+start_width=2"]

* reset released, S = 11; the supply is the row's 3.0 V at every corner
Vrst rst_src 0 {vdd_core}
Vs0 s0_src 0 {vdd_core}
Vs1 s1_src 0 {vdd_core}

* 27.8 ohm load, 90 mA at 2.5 V
Vrload rload 0 27.78
.param t_quiet=0.2u

* start near steady state: output, LX, soft start, VC and FB at their running levels,
* both switches off for the operating point
.ic v(vload)=2.5 v(xb.lx)=2.5 v(xb.xdut.ss)=1.6 v(xb.xdut.vc)=1.65 v(xb.xdut.fb)=0.6
+ v(xb.xdut.hs_on)=0 v(xb.xdut.ls_on)=0

.control
* The bridges would cut trtol to 1 and double the run time.
set xtrtol=7
save v(vload) v(xb.xdut.vc) v(xb.xdut.valley) v(xb.xdut.ramp) v(xb.lx) i(v.xb.vcoil_meter)
* A 100 ps step ceiling: with the default of 0.2 ns the run at ss_hot stopped at a clock fall
* 0.747 us in with a time step too small (notes on simulation cost).
tran 0.2n 1.3u 0 100p

* mean output over the last 0.3 us, 19.2 cycles, against 2.5 V
meas tran vout_v avg v(vload) from=1.0u to=1.3u
let vout_error_pct = 100 * abs(vout_v - 2.5) / 2.5
print vout_error_pct

* where VC runs against the ramp: its mean above VALLEY, and the ramp's peak above VALLEY
meas tran vc_mean avg v(xb.xdut.vc) from=1.0u to=1.3u
meas tran valley_mean avg v(xb.xdut.valley) from=1.0u to=1.3u
meas tran ramp_max max v(xb.xdut.ramp) from=1.0u to=1.3u
let vc_over_valley_v = vc_mean - valley_mean
let ramp_peak_over_valley_v = ramp_max - valley_mean
print vc_over_valley_v ramp_peak_over_valley_v
meas tran coil_peak_a max i(v.xb.vcoil_meter) from=0.2u to=1.3u
let coil_peak_ma = 1000 * coil_peak_a
print coil_peak_ma
.endc
.end
