pwm_comparator delay at 20 mV overdrive

Vavdd avdd 0 {vdd}
Ib ib_src 0 10u
Rib ib_src ib 1k

* VC at 1.2 V through the compensation's impedance, RAMP steps 20 mV past it
Vvc vc_src 0 1.2
Rvc vc_src vc 10k
Cvc vc 0 1p
Vramp ramp_src 0 pwl(0 1.0 20n 1.0 20.1n 1.22 40n 1.22 40.1n 1.18 60n 1.18 60.1n 1.22 80n 1.22)
Rramp ramp_src ramp 100

xdut avdd 0 ramp vc ib off 0 skip pwm_comparator

* next stage: one gate input of the PWM latch
Cload off 0 10f

.control
save v(off) v(ramp) i(vavdd)
tran 10p 80n
meas tran rise_ns trig v(ramp) val=1.21 rise=1 targ v(off) val=1.65 rise=1
meas tran fall_ns trig v(ramp) val=1.19 fall=1 targ v(off) val=1.65 fall=1
meas tran supply_a avg i(vavdd) from=20n to=40n
let delay_rise_ns = rise_ns * 1e9
let delay_fall_ns = fall_ns * 1e9
let current_ua = -supply_a * 1e6
print delay_rise_ns delay_fall_ns current_ua
.endc
.end
