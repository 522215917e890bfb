morbuck load step from 30 to 90 mA at 1.8 V

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* logic starts in regulation at 1.8 V with one segment
.model ws_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/width_select.vvp" "+start_state=1" "+start_width=0"]

* reset released, 1.8 V
Vrst rst_src 0 {vdd_core}
Vs0 s0_src 0 {vdd_core}
Vs1 s1_src 0 0

* 60 to 20 ohm in 10 ns at 0.4 us
Vrload rload 0 pwl(0 60 0.4u 60 0.41u 20)
.param t_quiet=0.2u

* start near steady state: output, LX, soft start, VC and FB at their running levels,
* both switches off for the operating point
.ic v(vload)=1.8 v(xb.lx)=1.8 v(xb.xdut.ss)=1.6 v(xb.xdut.vc)=1.02 v(xb.xdut.fb)=0.6
+ v(xb.xdut.hs_on)=0 v(xb.xdut.ls_on)=0

.control
* The bridges would cut trtol to 1 and double the run time.
set xtrtol=7
save v(vload) v(xb.xdut.vc)
tran 0.2n 1.5u
meas tran vout_before_v avg v(vload) from=0.25u to=0.4u
meas tran vout_min_v min v(vload) from=0.4u to=1.5u
meas tran vc_min_v min v(xb.xdut.vc) from=0.4u to=1.5u
wrdata vload.dat v(vload)
.endc
.end
