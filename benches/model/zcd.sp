model parameters of the zcd_comparator with one segment at 1.8 V and 1.2 V

.param slow=7e6 fast=70e6

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_core}
vvout vout 0 1.8
vvout_low vout_low 0 1.2

* mid code 10000 at DVDD level, as the whole-circuit testbenches hold it
vt4 t4 0 {vdd_core}

* one IB sink per instance
ib_slow ib_slow_src 0 10u
rib_slow ib_slow_src ib_slow 1k
ib_fast ib_fast_src 0 10u
rib_fast ib_fast_src ib_fast 1k
ib_slow_low ib_slow_low_src 0 10u
rib_slow_low ib_slow_low_src ib_slow_low 1k
ib_fast_low ib_fast_low_src 0 10u
rib_fast_low ib_fast_low_src ib_fast_low 1k
ib_blank ib_blank_src 0 10u
rib_blank ib_blank_src ib_blank 1k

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

* the same slopes at 1.2 V, for the threshold's VOUT term
xslow_low avdd 0 dvdd lx_slow 0 vout_low ls_on 0 0 0 0 0 t4 0 0 ib_slow_low trip_slow_low zcd_comparator
xfast_low avdd 0 dvdd lx_fast 0 vout_low ls_on 0 0 0 0 0 t4 0 0 ib_fast_low trip_fast_low zcd_comparator
cslow_low trip_slow_low 0 10f
cfast_low trip_fast_low 0 10f

* LX at PGND, above the threshold from the start, so TRIP waits for the blanking to end
vlx_zero lx_zero 0 0
xblank avdd 0 dvdd lx_zero 0 vout ls_on 0 0 0 0 0 t4 0 0 ib_blank trip_blank zcd_comparator
cblank trip_blank 0 10f

.save v(trip_slow) v(trip_fast) v(trip_slow_low) v(trip_fast_low) v(trip_blank) v(lx_slow) v(lx_fast)
.tran 10p 55n

* LX at TRIP for each slope; the script takes the threshold and the delay from the pair
.meas tran lx_slow_trip_v find v(lx_slow) when v(trip_slow)='vdd/2' rise=1 td=5n
.meas tran lx_fast_trip_v find v(lx_fast) when v(trip_fast)='vdd/2' rise=1 td=5n
.meas tran lx_slow_low_trip_v find v(lx_slow) when v(trip_slow_low)='vdd/2' rise=1 td=5n
.meas tran lx_fast_low_trip_v find v(lx_fast) when v(trip_fast_low)='vdd/2' rise=1 td=5n
* time from the LS_ON edge (5.05 ns) to TRIP with the current already under the threshold
.meas tran blank_trip_s when v(trip_blank)='vdd/2' rise=1 td=5n
.meas tran blank_s param='blank_trip_s - 5.05n'
.meas tran slope_slow_v_per_s param='slow'
.meas tran slope_fast_v_per_s param='fast'

.end
