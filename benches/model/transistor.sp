morbuck whole circuit at 1.8 V and 60 mA against the model

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The logic enters the point with four segments and the ccm setting, as the model's
* efficiency testbench does.
.model ws_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/width_select.vvp" "+start_state=1" "+start_width=2"]

* reset released, 1.8 V
Vrst rst_src 0 {vdd_core}
Vs0 s0_src 0 {vdd_core}
Vs1 s1_src 0 0

* 30 ohm load
Vrload rload 0 30
.param t_quiet=0.2u

* start near steady state: output, LX, soft start, VC and FB at their running levels,
* both switches off for the operating point
.ic v(vload)=1.8 v(xb.lx)=1.8 v(xb.xdut.ss)=1.6 v(xb.xdut.vc)=1.32 v(xb.xdut.fb)=0.6
+ v(xb.xdut.hs_on)=0 v(xb.xdut.ls_on)=0

.control
* The bridges would cut trtol to 1 and double the run time.
set xtrtol=7
save v(vload) v(vsup) v(dsup) i(vsup) i(vdsup) v(rload) i(v.xb.vcoil_meter) v(xb.xdut.vc)
+ v(xb.xdut.en1_a) v(xb.xdut.en3_a) v(xb.xdut.dcm_flag_a)
tran 0.2n 1.51u
wrdata transistor.dat v(vload) v(xb.xdut.vc) i(v.xb.vcoil_meter)

* power over 48 whole cycles (clock edges at 5 ns + n * 15.625 ns)
let p_in = -v(vsup)*i(vsup) - v(dsup)*i(vdsup)
let p_out = v(vload)*v(vload)/v(rload)
meas tran p_in_avg avg p_in from=0.755u to=1.505u
meas tran p_out_avg avg p_out from=0.755u to=1.505u
meas tran vout_v avg v(vload) from=0.755u to=1.505u

* energy left in the output capacitor and the coil over the window
meas tran v_start find v(vload) at=0.755u
meas tran v_end find v(vload) at=1.505u
meas tran i_start find i(v.xb.vcoil_meter) at=0.755u
meas tran i_end find i(v.xb.vcoil_meter) at=1.505u
let stored_w = 0.5 * 100n * (v_end^2 - v_start^2 + i_end^2 - i_start^2) / 0.75u
let efficiency_pct = 100 * (p_out_avg + stored_w) / p_in_avg
print efficiency_pct stored_w

* width in the window: segments on, from the level-shifted enables (1, 2 or 4)
meas tran en1_avg avg v(xb.xdut.en1_a) from=0.755u to=1.505u
meas tran en3_avg avg v(xb.xdut.en3_a) from=0.755u to=1.505u
let segments = 1 + (en1_avg gt 1.5) + 2 * (en3_avg gt 1.5)
print segments

* DCM: share of the window's cycles that gate_timing flags, each flag held a whole period
meas tran dcm_flag_avg avg v(xb.xdut.dcm_flag_a) from=0.755u to=1.505u
meas tran supply_v avg v(vsup) from=0.755u to=1.505u
let dcm_share = dcm_flag_avg / supply_v
let dcm = dcm_share gt 0.5
print dcm_share dcm
meas tran coil_min_a min i(v.xb.vcoil_meter) from=0.755u to=1.505u
meas tran coil_max_a max i(v.xb.vcoil_meter) from=0.755u to=1.505u

* output ripple over the last 16 cycles
meas tran ripple_v pp v(vload) from=1.255u to=1.505u
let ripple_mv = 1000 * ripple_v
print ripple_mv
.endc
.end
