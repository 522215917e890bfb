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


* start near steady state
.ic v(vload)=1.8 v(xb.xdut.ss)=1.6

.control
save v(vload) v(vsup) v(dsup) i(vsup) i(vdsup) v(rload) i(v.xb.vcoil_meter)
tran 0.2n 4.01u
let p_in = -v(vsup)*i(vsup) - v(dsup)*i(vdsup)
let p_out = v(vload)*v(vload)/v(rload)
* whole cycles from 2.5 us (clock edges at 5 ns + n * 15.625 ns)
meas tran p_in_avg avg p_in from=2.505u to=4.005u
meas tran p_out_avg avg p_out from=2.505u to=4.005u
meas tran vout_v avg v(vload) from=2.505u to=4.005u
let efficiency_pct = 100 * p_out_avg / p_in_avg
print efficiency_pct
meas tran coil_min_ma min i(v.xb.vcoil_meter) from=2.505u to=4.005u
.endc
.end
