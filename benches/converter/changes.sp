morbuck changes from 1.2 V at 20 mA to 1.8 V at 60 mA and on to 2.5 V at 90 mA

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* logic starts in regulation at 1.2 V with one segment
.model ws_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/width_select.vvp" "+start_state=0" "+start_width=0"]

* S from 00 to 01 at 0.2 us with the load from 60 to 30 ohm, then from 01 to 11 at 1.5 us
* with the load from 30 to 27.8 ohm. The output still creeps up by about 2 mV every 0.1 us
* at 1.4 us, so the second change waits until 1.5 us, and the level is read from 1.2 to 1.5 us
* as in a run of the first change alone. The 2.5 V level is read 1.0 to 1.3 us after its
* change, because at ss_cold the output still falls from a 1.4% overshoot 0.7 us after it.
Vrst rst_src 0 {vdd_core}
Vs0 s0_src 0 pwl(0 0 0.2u 0 0.2001u {vdd_core})
Vs1 s1_src 0 pwl(0 0 1.5u 0 1.5001u {vdd_core})
Vrload rload 0 pwl(0 60 0.2u 60 0.21u 30 1.5u 30 1.51u 27.8)
.param t_quiet=0.1u

* start near steady state: output, LX, soft start, VC and FB at their running levels,
* both switches off for the operating point
.ic v(vload)=1.2 v(xb.lx)=1.2 v(xb.xdut.ss)=1.6 v(xb.xdut.vc)=0.88 v(xb.xdut.fb)=0.6
+ v(xb.xdut.hs_on)=0 v(xb.xdut.ls_on)=0

.control
* The bridges would cut trtol to 1 and double the run time.
set xtrtol=7
save v(vload) v(xb.xdut.vc) i(v.xb.vcoil_meter)
tran 0.2n 2.8u
meas tran vc_min_v min v(xb.xdut.vc) from=0.1u to=2.8u
meas tran coil_peak_a max i(v.xb.vcoil_meter)
let coil_peak_ma = 1000 * coil_peak_a
print coil_peak_ma

* output ripple over the last 8 cycles, 2.5 V at 90 mA
meas tran ripple_v pp v(vload) from=2.675u to=2.8u
let ripple_mv = 1000 * ripple_v
print ripple_mv
wrdata changes.dat v(vload)
.endc
.end
