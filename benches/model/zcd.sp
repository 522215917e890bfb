model parameters of the zcd_comparator with one segment at 1.8 V

.param slow=7e6 fast=70e6

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_core}
vvout vout 0 1.8

* mid code 10000 at DVDD level, as the whole-circuit testbenches hold it
vt4 t4 0 {vdd_core}

* one IB sink per instance
ib_slow ib_slow_src 0 10u
rib_slow ib_slow_src ib_slow 1k
ib_fast ib_fast_src 0 10u
rib_fast ib_fast_src ib_fast 1k

* LS_ON from 5 ns; LX then rises towards PGND as the coil current falls, at the slope of
* 1.8 V over 100 nH through the 3.9 ohm of one low side (fast) and at a tenth of it (slow)
vls ls_on 0 pwl(0 0 5n 0 5.1n {vdd})
bslow lx_slow 0 V = time < 4.9n ? 0.5 : -0.35 + slow*(time-5n)
bfast lx_fast 0 V = time < 4.9n ? 0.5 : -0.6 + fast*(time-5n)

* one segment: WIDE2 and WIDE4 low
xslow avdd 0 dvdd lx_slow 0 vout ls_on 0 0 0 0 0 t4 0 0 ib_slow trip_slow zcd_comparator
xfast avdd 0 dvdd lx_fast 0 vout ls_on 0 0 0 0 0 t4 0 0 ib_fast trip_fast zcd_comparator
cslow trip_slow 0 10f
cfast trip_fast 0 10f

.save v(trip_slow) v(trip_fast) v(lx_slow) v(lx_fast)
.tran 10p 55n

* LX at TRIP for each slope; the script takes the threshold and the delay from the pair
.meas tran lx_slow_trip_v find v(lx_slow) when v(trip_slow)='vdd/2' rise=1 td=5n
.meas tran lx_fast_trip_v find v(lx_fast) when v(trip_fast)='vdd/2' rise=1 td=5n
.meas tran slope_slow_v_per_s param='slow'
.meas tran slope_fast_v_per_s param='fast'

.end
