morbuck state change from 1.8 to 1.2 V at 60 mA, S0 first

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* logic starts in regulation at 1.8 V with two segments
.model ws_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/width_select.vvp" "+start_state=1" "+start_width=1"]

* 01 to 10 at 0.3 us, S0 falling 3 ns before S1 rises, so the pins pass 00
Vrst rst_src 0 {vdd_core}
Vs1 s1_src 0 pwl(0 0 0.303u 0 0.3031u {vdd_core})
Vs0 s0_src 0 pwl(0 {vdd_core} 0.3u {vdd_core} 0.3001u 0)

* 60 mA at every output level
Brload rload 0 V=max(v(vload), 0.05) / 60m
.param t_quiet=0.1u

* start near steady state: output, LX, soft start, VC and FB at their running levels,
* both switches off for the operating point
.ic v(vload)=1.8 v(xb.lx)=1.8 v(xb.xdut.ss)=1.6 v(xb.xdut.vc)=1.22 v(xb.xdut.fb)=0.6
+ v(xb.xdut.hs_on)=0 v(xb.xdut.ls_on)=0

.control
* The bridges would cut trtol to 1 and double the run time.
set xtrtol=7
save v(vload) v(xb.xdut.vc) i(v.xb.vcoil_meter)
tran 0.2n 2.3u
meas tran reverse_coil_a min i(v.xb.vcoil_meter) from=0.3u to=2.3u
let reverse_coil_ma = 1000 * reverse_coil_a
print reverse_coil_ma
meas tran vc_min_v min v(xb.xdut.vc) from=0.3u to=2.3u
wrdata s0_first.dat v(vload)
.endc
.end
