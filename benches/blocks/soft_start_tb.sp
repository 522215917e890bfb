soft_start testbench
.option method=gear reltol=1e-4

* supplies and bias
vavdd avdd 0 {vdd}
ibias avdd ibias 10u
xbias avdd 0 ibias ib_ea ib_pwm ib_zcd ib_ramp ib_ld ib_ss bias
vea ib_ea 0 {vdd}
vpwm ib_pwm 0 {vdd}
vzcd ib_zcd 0 {vdd}
vramp ib_ramp 0 {vdd}
vld ib_ld 0 {vdd}

* RUN rises at 1 us, falls at 7 us, 50 ohm and 1 ns edges
vrun run_s 0 pwl(0 0 1u 0 1.001u {vdd} 7u {vdd} 7.001u 0)
rrun run_s run 50

* reference through its pin filter
vref vref_s 0 0.6
rref vref_s vref 1k
cref vref 0 10p

xdut avdd 0 run ib_ss ss vref soft_start

* error amplifier input pair gate on SS
css ss 0 1p

.save v(ss) v(run)
.tran 2n 8u

.meas tran ss_held find v(ss) at=0.9u
.meas tran ss_held_mv param='ss_held*1000'
.meas tran t_run when v(run)={vdd/2} rise=1
.meas tran t_ss when v(ss)=0.6 rise=1
.meas tran rise_us param='(t_ss - t_run)*1e6'
.meas tran t_below when v(ss)=0.58 rise=1
.meas tran t_above when v(ss)=0.62 rise=1
.meas tran vref_slope_v_per_us param='0.04/(t_above - t_below)*1e-6'
.meas tran ss_final_v find v(ss) at=6.9u
.meas tran ss_late find v(ss) at=4u
.meas tran ss_early find v(ss) at=3.5u
.meas tran slow_slope_v_per_us param='(ss_late - ss_early)*2'
.meas tran ss_reset find v(ss) at=7.5u
.meas tran ss_reset_mv param='ss_reset*1000'
.end
