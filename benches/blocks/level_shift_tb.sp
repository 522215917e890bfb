* level shifter testbench

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supplies
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 1
cavdd avdd 0 10p
vdvdd dvdd_source 0 {vdd_core}
rdvdd dvdd_source dvdd 1
cdvdd dvdd 0 10p

* 64 MHz clock through a standard-cell inverter on DVDD
vclk clk_src 0 pulse(0 {vdd_core} 1n 100p 100p 7.7125n 15.625n)
xdrv clk_in clk_src dvdd 0 sg13g2_inv_1

* up: clock path, load of gate_timing and ramp_generator clock inputs
xup dvdd avdd 0 clk_in up_out level_up
cup up_out 0 50f

* down: AVDD clock into a standard-cell input
vslow slow_src 0 pulse(0 {vdd} 2n 200p 200p 15n 30n)
rslow slow_src slow_in 1k
cslow slow_in 0 10f
xdown avdd dvdd 0 slow_in down_out level_down
xload load_out down_out dvdd 0 sg13g2_inv_1

* static up: a leg line, the largest gate load of the static lines (the divider's 50 um leg switch)
vstatic static_src 0 pulse({vdd_core} 0 20n 100p 100p 25n 100n)
xstatic_drv static_in static_src dvdd 0 sg13g2_inv_1
xstatic dvdd avdd 0 static_in static_out level_up_static
cstatic static_out 0 20f
vvout vout 0 1.8
xdivider 0 vout fb static_out 0 0 feedback_divider

.save v(clk_in) v(up_out) v(slow_in) v(down_out) v(static_in) v(static_out)
.tran 5p 65n

* clock edges and high time after settling, 50% of each swing
.meas tran up_rise trig v(clk_in) val='vdd_core/2' rise=3 targ v(up_out) val='vdd/2' rise=3
.meas tran up_fall trig v(clk_in) val='vdd_core/2' fall=3 targ v(up_out) val='vdd/2' fall=3
.meas tran up_high trig v(up_out) val='vdd/2' rise=3 targ v(up_out) val='vdd/2' fall=4
.meas tran in_high trig v(clk_in) val='vdd_core/2' rise=3 targ v(clk_in) val='vdd_core/2' fall=4
.meas tran up_delay_rise_ps param='up_rise*1e12'
.meas tran up_delay_fall_ps param='up_fall*1e12'
.meas tran up_duty_error_ps param='(up_high-in_high)*1e12'

* slow AVDD signal down into a standard cell
.meas tran down_rise trig v(slow_in) val='vdd/2' rise=1 targ v(down_out) val='vdd_core/2' rise=1
.meas tran down_fall trig v(slow_in) val='vdd/2' fall=1 targ v(down_out) val='vdd_core/2' fall=1
.meas tran down_delay_rise_ps param='down_rise*1e12'
.meas tran down_delay_fall_ps param='down_fall*1e12'

* static line edges, 50% of each swing, and the levels it holds
.meas tran static_rise trig v(static_in) val='vdd_core/2' rise=1 targ v(static_out) val='vdd/2' rise=1
.meas tran static_fall trig v(static_in) val='vdd_core/2' fall=1 targ v(static_out) val='vdd/2' fall=1
.meas tran static_delay_rise_ps param='static_rise*1e12'
.meas tran static_delay_fall_ps param='static_fall*1e12'
.meas tran static_high_v find v(static_out) at=44n
.meas tran static_low_v find v(static_out) at=64n

.end
