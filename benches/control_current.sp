morbuck control current at 1.8 V and 60 mA

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* logic starts in regulation at 1.8 V with two segments
.model ws_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/width_select.vvp" "+start_state=1" "+start_width=1"]

Vrst rst_src 0 {vdd_core}
Vs0 s0_src 0 {vdd_core}
Vs1 s1_src 0 0

* 30 ohm load
Vrload rload 0 30
.param t_quiet=0.2u

* start near steady state: output, LX, soft start, VC and FB at their running levels,
* both switches off for the operating point
.ic v(vload)=1.8 v(xb.lx)=1.8 v(xb.xdut.ss)=1.6 v(xb.xdut.vc)=1.12 v(xb.xdut.fb)=0.6
+ v(xb.xdut.hs_on)=0 v(xb.xdut.ls_on)=0

.control
* The bridges would cut trtol to 1 and double the run time.
set xtrtol=7
save v(vload) i(v.xb.vavdd_meter) i(v.xb.vdvdd_meter)
tran 0.2n 1.01u

* AVDD and DVDD over 32 whole cycles; gate drive comes from PVIN
meas tran avdd_a avg i(v.xb.vavdd_meter) from=0.505u to=1.005u
meas tran dvdd_a avg i(v.xb.vdvdd_meter) from=0.505u to=1.005u
meas tran vout_v avg v(vload) from=0.505u to=1.005u
let current_ma = 1000 * (avdd_a + dvdd_a)
print current_ma
.endc
.end
