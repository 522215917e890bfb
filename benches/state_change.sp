morbuck state change from 1.8 to 1.2 V at 60 mA

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* logic starts in regulation at 1.8 V with two segments
.model ws_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/width_select.vvp" "+start_state=1" "+start_width=1"]

* First change 01 to 10 at 0.8 us with s1 rising 3 ns before s0 falls, so the
* pins pass 11 (2.5 V). Back to 01 at 3.0 us. Second change 01 to 10 at 5.0 us
* with s0 falling 3 ns before s1 rises, so the pins pass 00.
.param t_first=0.8u t_back=3.0u t_second=5.0u t_end=7.2u
Vrst rst_src 0 {vdd_core}
Vs1 s1_src 0 pwl(0 0 {t_first} 0 {t_first+100p} {vdd_core} {t_back} {vdd_core}
+ {t_back+100p} 0 {t_second+3n} 0 {t_second+3n+100p} {vdd_core})
Vs0 s0_src 0 pwl(0 {vdd_core} {t_first+3n} {vdd_core} {t_first+3n+100p} 0 {t_back} 0
+ {t_back+100p} {vdd_core} {t_second} {vdd_core} {t_second+100p} 0)

* 60 mA at every output level
Brload rload 0 V=max(v(vload), 0.05) / 60m

.ic v(vload)=1.8 v(xb.xdut.ss)=1.6

.control
save v(vload) v(xb.xdut.vc) i(v.xb.vcoil_meter)
tran 0.2n {t_end}
meas tran reverse_coil_first_ma min i(v.xb.vcoil_meter) from=0.8u to=3.0u
meas tran reverse_coil_second_ma min i(v.xb.vcoil_meter) from=5.0u to=7.2u
meas tran vc_min_first_v min v(xb.xdut.vc) from=0.8u to=3.0u
meas tran vc_min_second_v min v(xb.xdut.vc) from=5.0u to=7.2u
wrdata vload.dat v(vload)
.endc
.end
