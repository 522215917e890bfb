zcd_comparator threshold at one segment, mid code

Vavdd avdd 0 {vdd}
Ib ib_src 0 10u
Rib ib_src ib 1k
Vvout vout 0 1.2

* LS_ON from 5 ns, LX through 4 ohm of low side: the coil current falls
* from 60 mA at 12 mA/ns, so LX rises from -240 mV at 48 mV/ns
Vls ls_on 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
Vlx lx_src 0 pwl(0 3.3 4.5n 3.3 4.6n -0.24 5n -0.24 15n 0.24)
Rlx lx_src lx 4

* mid code 10000, one segment
Vt4 t4 0 {vdd}
xdut avdd 0 lx 0 vout ls_on 0 0 0 0 t4 0 0 ib trip zcd_comparator
Cload trip 0 10f

.control
save v(trip) v(lx) v(lx_src) i(vavdd)
tran 10p 20n
meas tran lx_trip_v find v(lx_src) when v(trip)=1.65 rise=1
meas tran supply_a avg i(vavdd) from=0 to=20n
let trip_current_ma = -1000 * lx_trip_v / 4
let current_ua = -supply_a * 1e6
print trip_current_ma current_ua
.endc
.end
