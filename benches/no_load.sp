morbuck at 1.2 V with no load from a 3.6 V supply

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* logic starts in regulation at 1.2 V with one segment, in DCM
.model ws_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/width_select.vvp" "+start_state=0" "+start_width=0"]

* reset released, 1.2 V
Vrst rst_src 0 {vdd_core}
Vs0 s0_src 0 0
Vs1 s1_src 0 0

* the amplifier idle: 1 Mohm, 1.2 uA
Vrload rload 0 1meg
.param t_quiet=0.1u

* start near steady state with VC at its clamp under the ramp valley, where a light load
* leaves it; both switches off for the operating point
.ic v(vload)=1.2 v(xb.lx)=1.2 v(xb.xdut.ss)=1.6 v(xb.xdut.vc)=0.6 v(xb.xdut.fb)=0.6
+ v(xb.xdut.hs_on)=0 v(xb.xdut.ls_on)=0

.control
* The bridges would cut trtol to 1 and double the run time.
set xtrtol=7
* the highest supply of the specification, whatever the corner's own
alter vsup dc=3.6
save v(vload) i(v.xb.vcoil_meter) v(xb.xdut.vc)
tran 0.2n 1.2u
* a short high-side pulse every cycle would deliver about 4 mA and lift VOUT by 40 mV a microsecond
meas tran vout_max_v max v(vload) from=0.2u to=1.2u
meas tran vout_end_v avg v(vload) from=1.1u to=1.2u
meas tran coil_max_a max i(v.xb.vcoil_meter) from=0.2u to=1.2u
meas tran vc_min_v min v(xb.xdut.vc) from=0.2u to=1.2u
let coil_max_ma = 1000 * coil_max_a
print coil_max_ma
.endc
.end
