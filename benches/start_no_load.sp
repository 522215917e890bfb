morbuck start from reset at 1.2 V into no load

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model ws_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/width_select.vvp"]

* reset released at 50 ns with S at 00
Vrst rst_src 0 pwl(0 0 50n 0 50.1n {vdd_core})
Vs0 s0_src 0 0
Vs1 s1_src 0 0

* the amplifier idle: 1 Mohm, 1.2 uA
Vrload rload 0 1meg
.param t_quiet=0.1u

* At rest. The bridges hold every logic output low until the first time step, so the
* operating point would otherwise see the stage enabled with the soft start charged.
.ic v(vload)=0 v(xb.lx)=0 v(xb.xdut.ss)=0 v(xb.xdut.vc)=0.5

.control
* The bridges would cut trtol to 1 and double the run time.
set xtrtol=7
* the supply is the corner's or the row's vdd: 3.6 V at tt and ff_cold, 3.0 V at the slow corners
save v(vload) i(v.xb.vcoil_meter)
tran 0.2n 3.0u
meas tran vout_max_v max v(vload) from=0.1u to=3.0u
meas tran coil_peak_a max i(v.xb.vcoil_meter)
let coil_peak_ma = 1000 * coil_peak_a
print coil_peak_ma
wrdata start_no_load.dat v(vload)
.endc
.end
