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

* 60 to 20 ohm in 10 ns at 1.5 us
Vrload rload 0 pwl(0 60 1.5u 60 1.51u 20)

.ic v(vload)=1.8 v(xb.xdut.ss)=1.6

.control
save v(vload) v(xb.xdut.vc)
tran 0.2n 3u
meas tran vout_before_v avg v(vload) from=1.2u to=1.5u
meas tran vout_min_v min v(vload) from=1.5u to=3u
meas tran vc_min_v min v(xb.xdut.vc) from=1.5u to=3u
wrdata vload.dat v(vload)
.endc
.end
