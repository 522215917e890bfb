morbuck efficiency at 1.8 V and 80 mA

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* logic starts in regulation at 1.8 V with four segments
.model ws_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/width_select.vvp" "+start_state=1" "+start_width=2"]

* reset released, 1.8 V
Vrst rst_src 0 {vdd_core}
Vs0 s0_src 0 {vdd_core}
Vs1 s1_src 0 0

* 22.5 ohm load
Vrload rload 0 22.5
.param t_quiet=0.2u

* start near steady state: output, LX, soft start, VC and FB at their running levels,
* both switches off for the operating point
.ic v(vload)=1.8 v(xb.lx)=1.8 v(xb.xdut.ss)=1.6 v(xb.xdut.vc)=1.25 v(xb.xdut.fb)=0.6
+ v(xb.xdut.hs_on)=0 v(xb.xdut.ls_on)=0

.control
* The bridges would cut trtol to 1 and double the run time.
set xtrtol=7
save v(vload) v(vsup) v(dsup) i(vsup) i(vdsup) v(rload) i(v.xb.vcoil_meter)
tran 0.2n 1.51u

* power over 48 whole cycles (clock edges at 5 ns + n * 15.625 ns)
let p_in = -v(vsup)*i(vsup) - v(dsup)*i(vdsup)
let p_out = v(vload)*v(vload)/v(rload)
meas tran p_in_avg avg p_in from=0.755u to=1.505u
meas tran p_out_avg avg p_out from=0.755u to=1.505u
meas tran vout_v avg v(vload) from=0.755u to=1.505u

* energy left in the output capacitor and the coil over the window
meas tran v_start find v(vload) at=0.755u
meas tran v_end find v(vload) at=1.505u
meas tran i_start find i(v.xb.vcoil_meter) at=0.755u
meas tran i_end find i(v.xb.vcoil_meter) at=1.505u
let stored_w = 0.5 * 100n * (v_end^2 - v_start^2 + i_end^2 - i_start^2) / 0.75u
let efficiency_pct = 100 * (p_out_avg + stored_w) / p_in_avg
print efficiency_pct stored_w
meas tran coil_min_a min i(v.xb.vcoil_meter) from=0.755u to=1.505u
let coil_min_ma = 1000 * coil_min_a
print coil_min_ma

* output ripple over the last 16 cycles
meas tran ripple_v pp v(vload) from=1.255u to=1.505u
let ripple_mv = 1000 * ripple_v
print ripple_mv
.endc
.end
