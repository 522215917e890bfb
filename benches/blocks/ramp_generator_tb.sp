ramp_generator testbench
.option method=gear reltol=1e-4

* supplies and bias
vavdd avdd 0 {vdd}
vagnd agnd 0 0
ibias ib agnd 10u

* clock and run at AVDD level, 50 ohm and 100 ps edges
vclk clks agnd pulse(0 {vdd} 2n 100p 100p 7.7125n 15.625n)
rclk clks clk 50
vrun runs agnd pwl(0 0 10n 0 10.1n {vdd} 150n {vdd} 150.1n 0)
rrun runs run 50

xdut avdd agnd clk run ib ramp valley top ramp_generator

* loads: PWM comparator input on RAMP, clamp and level detector gates on VALLEY
cramp ramp agnd 30f
cvalley valley agnd 40f
* upper clamp gate of the error amplifier on TOP
ctop top agnd 20f

.save v(ramp) v(valley) v(top) v(clk) i(vavdd)
.tran 10p 200n

* one cycle after start-up (CLK crosses 50% at 95.8 ns and 111.4 ns)
.meas tran valley_v min v(ramp) from=96.5n to=99n
.meas tran peak_v max v(ramp) from=100n to=111.6n
.meas tran amplitude_v param='peak_v-valley_v'
.meas tran valley_dc_v avg v(valley) from=96n to=111.6n
.meas tran valley_error_mv param='(valley_v-valley_dc_v)*1000'

* TOP, the upper clamp level, against the peak of the same cycle
.meas tran top_v avg v(top) from=96n to=111.6n
.meas tran top_over_peak_mv param='(top_v-peak_v)*1000'

* reset settled 1 ns after the CLK edge
.meas tran ramp_at_1ns find v(ramp) at=96.8n
.meas tran reset_residual_mv param='(ramp_at_1ns-valley_v)*1000'
.meas tran current_ua avg i(vavdd) from=93.75n to=140.625n
.meas tran supply_ua param='-current_ua*1e6'

* RUN low holds RAMP at VALLEY
.meas tran stopped_max max v(ramp) from=160n to=200n
.meas tran stopped_mv param='(stopped_max-valley_dc_v)*1000'
.end
