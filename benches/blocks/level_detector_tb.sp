level_detector threshold and hysteresis

Vavdd avdd 0 {vdd}
Ib ib_src 0 10u
Rib ib_src ib 1k
Vvalley valley 0 0.7

* VC ramps up past the threshold and back down, slowly
Vvc vc_src 0 pwl(0 0.7 2u 1.3 4u 0.7)
Rvc vc_src vc 1k

xdut avdd 0 vc valley ib high level_detector
Cload high 0 5f

.control
save v(high) v(vc) i(vavdd)
tran 1n 4u
meas tran rise_v find v(vc) when v(high)=1.65 rise=1
meas tran fall_v find v(vc) when v(high)=1.65 fall=1
meas tran supply_a avg i(vavdd) from=0 to=4u
let threshold_mv = 1000 * (rise_v - 0.7)
let hysteresis_mv = 1000 * (rise_v - fall_v)
let current_ua = -supply_a * 1e6
print threshold_mv hysteresis_mv current_ua
.endc
.end
