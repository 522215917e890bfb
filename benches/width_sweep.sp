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

* The load falls from 40 mA to 22 mA and rises back, 13 mA a microsecond, through the loads where
* four segments first idle 2.9 ns (near 28 mA) and where two segments stop idling 1.2 ns (near 36 mA).
* Each width decision takes 16 or 4 cycles, 0.25 us or less, so the load moves about 3 mA in one.
Vrload rload 0 pwl(0 62.5 0.2u 62.5 1.6u 113.6 3.0u 62.5)
.param t_quiet=0.1u

* start near steady state, both switches off for the operating point
.ic v(vload)=2.5 v(xb.lx)=2.5 v(xb.xdut.ss)=1.6 v(xb.xdut.vc)=1.3 v(xb.xdut.fb)=0.6
+ v(xb.xdut.hs_on)=0 v(xb.xdut.ls_on)=0

.control
* The bridges would cut trtol to 1 and double the run time.
set xtrtol=7
save v(vload) v(rload) v(xb.xdut.en1_a) v(xb.xdut.en3_a) v(xb.xdut.dcm_mode_a) v(xb.xdut.vc)
tran 0.2n 3.0u
let iload_ma = 1000 * v(vload) / v(rload)
wrdata iload.dat iload_ma
wrdata en1.dat v(xb.xdut.en1_a)
wrdata en3.dat v(xb.xdut.en3_a)
wrdata dcm_mode.dat v(xb.xdut.dcm_mode_a)
wrdata vc.dat v(xb.xdut.vc)
meas tran vout_min_v min v(vload) from=0.2u to=3.0u
meas tran vout_max_v max v(vload) from=0.2u to=3.0u
.endc
.end
