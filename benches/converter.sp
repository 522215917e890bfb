morbuck converter from reset through the three states

.include $ROOT/spice/morbuck.spice
.include $ROOT/benches/board.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model ws_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/width_select.vvp"]

* Timeline: reset released at 50 ns into 1.2 V at 20 mA, 1.8 V at 60 mA from
* 6 us, 2.5 V at 90 mA from 9 us. The state pins change 2 ns apart.
.param t_release=50n t_second=6u t_third=9u t_end=12u

* reset and state pins
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd_core})
Vs0 s0_src 0 pwl(0 0 {t_second} 0 {t_second+100p} {vdd_core})
Vs1 s1_src 0 pwl(0 0 {t_third+2n} 0 {t_third+2n+100p} {vdd_core})

* load: 60, 30 and 27.8 ohm, 10 ns steps
Vrload rload 0 pwl(0 60 {t_second} 60 {t_second+10n} 30 {t_third} 30 {t_third+10n} 27.8)


.control
save v(vload)
tran 0.2n {t_end}
wrdata vload.dat v(vload)
.endc
.end
