morbuck restart at 1.8 V with the output charged

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* logic starts in regulation at 1.8 V with one segment
.model ws_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/width_select.vvp" "+start_state=1" "+start_width=0"]

* RST_N low from 0.1 to 0.6 us with S held at 01, load nearly off (18 uA)
Vrst rst_src 0 pwl(0 {vdd_core} 0.1u {vdd_core} 0.1001u 0 0.6u 0 0.6001u {vdd_core})
Vs0 s0_src 0 {vdd_core}
Vs1 s1_src 0 0
Vrload rload 0 100k
.param t_quiet=0.1u

* start near steady state: output, LX, soft start, VC and FB at their running levels,
* both switches off for the operating point
.ic v(vload)=1.8 v(xb.lx)=1.8 v(xb.xdut.ss)=1.6 v(xb.xdut.vc)=0.8 v(xb.xdut.fb)=0.6
+ v(xb.xdut.hs_on)=0 v(xb.xdut.ls_on)=0

.control
* The bridges would cut trtol to 1 and double the run time.
set xtrtol=7
save v(vload) i(v.xb.vcoil_meter) v(xb.xdut.vc)
tran 0.2n 2.2u
meas tran vout_min_v min v(vload) from=0.6u to=2.2u
meas tran vout_max_v max v(vload) from=0.6u to=2.2u
meas tran coil_min_a min i(v.xb.vcoil_meter) from=0.6u to=2.2u
let coil_min_ma = 1000 * coil_min_a
print coil_min_ma

.endc
.end
