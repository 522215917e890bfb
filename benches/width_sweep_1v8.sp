morbuck width selection through the DCM boundary at 1.8 V

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* logic starts in regulation at 1.8 V with two segments and the dcm setting
.model ws_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/width_select.vvp" "+start_state=1" "+start_width=1"]

* reset released, 1.8 V
Vrst rst_src 0 {vdd_core}
Vs0 s0_src 0 {vdd_core}
Vs1 s1_src 0 0

* The load rises from 50 to 59 mA in 0.6 us, through the end of DCM with two segments near
* 56 mA, then falls to 24 mA in 0.35 us, under the DCM boundary of four segments near 34 mA.
* The widening is taken slowly, because the VC step at the change of setting grows with the
* error the loop carries. The narrowing needs the loop to settle in DCM and then 16 DCM
* cycles, so the load falls faster and dwells 0.8 us at the end. The load is linear in current
* between the points.
Vrload rload 0 pwl(0 36 0.1u 36 0.2u 34.91 0.3u 33.89 0.4u 32.93 0.5u 32.02 0.6u 31.15
+ 0.7u 30.34 0.7875u 33.33 0.875u 40.91 0.9625u 52.94 1.05u 75)
.param t_quiet=0.1u

* start near steady state, both switches off for the operating point
.ic v(vload)=1.8 v(xb.lx)=1.8 v(xb.xdut.ss)=1.6 v(xb.xdut.vc)=1.08 v(xb.xdut.fb)=0.6
+ v(xb.xdut.hs_on)=0 v(xb.xdut.ls_on)=0

.control
* The bridges would cut trtol to 1 and double the run time.
set xtrtol=7
save v(vload) v(rload) v(xb.xdut.en1_a) v(xb.xdut.en3_a) v(xb.xdut.dcm_mode_a) v(xb.xdut.vc)
+ v(xb.xdut.dcm_flag_a) v(xb.xdut.ea_high_a) i(v.xb.vcoil_meter)
tran 0.2n 1.85u
let iload_ma = 1000 * v(vload) / v(rload)
let coil_ma = 1000 * i(v.xb.vcoil_meter)
wrdata iload.dat iload_ma
wrdata en1.dat v(xb.xdut.en1_a)
wrdata en3.dat v(xb.xdut.en3_a)
wrdata dcm_mode.dat v(xb.xdut.dcm_mode_a)
wrdata vc.dat v(xb.xdut.vc)
wrdata vout.dat v(vload)
wrdata dcm_flag.dat v(xb.xdut.dcm_flag_a)
wrdata ea_high.dat v(xb.xdut.ea_high_a)
wrdata coil.dat coil_ma
meas tran vout_min_v min v(vload) from=0.1u to=1.85u
meas tran vout_max_v max v(vload) from=0.1u to=1.85u
.endc
.end
