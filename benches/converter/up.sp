morbuck change from 1.2 V at 20 mA to 1.8 V at 60 mA

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* logic starts in regulation at 1.2 V with one segment
.model ws_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/width_select.vvp" "+start_state=0" "+start_width=0"]

* S from 00 to 01 at 0.2 us, load from 60 to 30 ohm at the same time
Vrst rst_src 0 {vdd_core}
Vs0 s0_src 0 pwl(0 0 0.2u 0 0.2001u {vdd_core})
Vs1 s1_src 0 0
Vrload rload 0 pwl(0 60 0.2u 60 0.21u 30)
.param t_quiet=0.1u

* start near steady state: output, LX, soft start, VC and FB at their running levels,
* both switches off for the operating point
.ic v(vload)=1.2 v(xb.lx)=1.2 v(xb.xdut.ss)=1.6 v(xb.xdut.vc)=0.88 v(xb.xdut.fb)=0.6
+ v(xb.xdut.hs_on)=0 v(xb.xdut.ls_on)=0

.control
* The bridges would cut trtol to 1 and double the run time.
set xtrtol=7
save v(vload) v(xb.xdut.vc) i(v.xb.vcoil_meter)
tran 0.2n 1.5u
meas tran vc_min_v min v(xb.xdut.vc) from=0.1u to=1.5u
meas tran coil_peak_a max i(v.xb.vcoil_meter)
let coil_peak_ma = 1000 * coil_peak_a
print coil_peak_ma
wrdata up.dat v(vload)
.endc
.end
