morbuck width selection through the DCM boundary at 2.5 V

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* logic starts in regulation at 2.5 V with four segments
.model ws_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/width_select.vvp" "+start_state=3" "+start_width=2"]

* reset released, 2.5 V
Vrst rst_src 0 {vdd_core}
Vs0 s0_src 0 {vdd_core}
Vs1 s1_src 0 {vdd_core}

* The load falls from 30 to 12 mA in 0.4 us and dwells 0.4 us, where four segments idle long
* enough for the DCM flag once the loop has settled, then rises to 46 mA in 0.4 us and dwells
* 0.55 us, past the end of DCM with two segments near 45 mA. The loop needs about 0.3 us in DCM
* to bring the on time to a new load, and the logic 16 cycles more to narrow, hence the dwells.
* The load is linear in current between the points.
Vrload rload 0 pwl(0 83.33 0.1u 83.33 0.2u 98.04 0.3u 119 0.4u 151.5 0.5u 208.3 0.9u 208.3
+ 1u 122 1.1u 86.21 1.2u 66.67 1.3u 54.35)
.param t_quiet=0.1u

* start near steady state, both switches off for the operating point
.ic v(vload)=2.5 v(xb.lx)=2.5 v(xb.xdut.ss)=1.6 v(xb.xdut.vc)=1.31 v(xb.xdut.fb)=0.6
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
