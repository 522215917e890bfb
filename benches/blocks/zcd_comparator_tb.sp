zcd_comparator threshold, comparator delay and forced CCM threshold

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd_core}
Vvout vout 0 1.2
Vt4 t4 0 {vdd_core}

* one IB sink per instance
Ib_fast ib_fast_src 0 10u
Rib_fast ib_fast_src ib_fast 1k
Ib_slow ib_slow_src 0 10u
Rib_slow ib_slow_src ib_slow 1k
Ib_force ib_force_src 0 10u
Rib_force ib_force_src ib_force 1k

* LS_ON from 5 ns; LX is the drop of a 4 ohm low side (1 ohm with four segments) whose
* current falls from 60 mA at the slope of 1.2 V over 100 nH, or at a tenth of it
Vls ls_on 0 pwl(0 0 5n 0 5.1n {vdd})
Bfast lx_fast 0 V = time < 4.9n ? 0.5 : -4*(0.06 - 12e6*(time-5n))
Bslow lx_slow 0 V = time < 4.9n ? 0.5 : -4*(0.04 - 1.2e6*(time-5n))
Bforce lx_force 0 V = time < 4.9n ? 0.5 : -1*(0.06 - 12e6*(time-5n))

* mid code 10000, one segment; the forced instance has four segments and FORCE high
xfast avdd 0 dvdd lx_fast 0 vout ls_on 0 0 0 0 0 t4 0 0 ib_fast trip_fast zcd_comparator
xslow avdd 0 dvdd lx_slow 0 vout ls_on 0 0 0 0 0 t4 0 0 ib_slow trip_slow zcd_comparator
xforce avdd 0 dvdd lx_force 0 vout ls_on avdd 0 0 0 0 t4 avdd avdd ib_force trip_force zcd_comparator
Cfast trip_fast 0 10f
Cslow trip_slow 0 10f
Cforce trip_force 0 10f

.control
save v(trip_fast) v(trip_slow) v(trip_force) i(vavdd)
tran 10p 60n
meas tran t_fast when v(trip_fast)=1.65 rise=1 td=5n
meas tran t_slow when v(trip_slow)=1.65 rise=1 td=5n
meas tran t_force when v(trip_force)=1.65 rise=1 td=5n
meas tran supply_a avg i(vavdd) from=1n to=4.5n
let fast_trip_ma = 1000 * (0.06 - 12e6 * (t_fast - 5e-9))
let static_trip_ma = 1000 * (0.04 - 1.2e6 * (t_slow - 5e-9))
let force_trip_ma = 1000 * (0.06 - 12e6 * (t_force - 5e-9))
let delay_ns = (static_trip_ma - fast_trip_ma) / 12
let current_ua = -supply_a * 1e6 / 3
print fast_trip_ma static_trip_ma delay_ns force_trip_ma current_ua
.endc
.end
