model parameters of the four-segment stage at 1.8 V and 60 mA

.param period=15.625n t0=1n
.param iavg=60m
.param duty_step=0
.param duty='(1.8 + iavg*2.6)/vdd + 0.065 + duty_step'
.param lx_mean={1.8 + 1.34*iavg}

* supplies through their bond resistance
vpvin pvin_s 0 {vdd}
rpvin pvin_s pvin 25m
cpvin pvin 0 1n
rpgnd pgnd 0 25m
vavdd avdd 0 {vdd}
vagnd agnd 0 0

* clock and comparator output; OFF falls 0.5 ns after the next clock edge
vclk clk_src agnd pulse(0 {vdd} {t0} 100p 100p {period/2-100p} {period})
rclk clk_src clk 50
voff off_src agnd pulse(0 {vdd} {t0+duty*period} 100p 100p {(1-duty)*period+0.4n} {period})
roff off_src off 50
vtrip trip agnd 0
vforce force agnd 0
vrun run agnd pwl(0 0 0.5n 0 0.6n {vdd})
ven en agnd {vdd}

* gate timing and four segments
xtiming avdd agnd clk off trip force run hs_on ls_on dcm_flag en agnd lx agnd gate_timing
xseg0 pvin pgnd lx hs_on ls_on en power_segment
xseg1 pvin pgnd lx hs_on ls_on en power_segment
xseg2 pvin pgnd lx hs_on ls_on en power_segment
xseg3 pvin pgnd lx hs_on ls_on en power_segment

* Coil into an output that follows the mean of LX (two 20 ns poles) less the coil's drop at
* the mean current, less 3 ohm times the error of the mean current through the same poles.
* The duty is open loop, and a held output let the mean current drift by tens of mA within
* the run, so the output takes up the drift instead. A first short run sets the duty's step
* that brings the mean of LX to the level of 1.8 V at 60 mA.
vlx_meter lx lx_m 0
lcoil lx_m coil_r 100n
rcoil coil_r vout 1.34
rmean1 lx mean1 1k
cmean1 mean1 0 20p
rmean2 mean1 mean2 1k
cmean2 mean2 0 20p
bcoil coil_v 0 V = i(vlx_meter)
rcoil1 coil_v coil1 1k
ccoil1 coil1 0 20p
rcoil2 coil1 coil2 1k
ccoil2 coil2 0 20p
bout vout 0 V = v(mean2) - 1.34*iavg + 3*(v(coil2) - iavg)
* The coil starts 20 mA above the mean current, because it falls from the start to the first
* high-side turn-on, 3 to 5 ns later, and should then be near its valley.
ipreset 0 lx_m pwl(0 {iavg+20m} 10p 0)
.ic v(mean1)={lx_mean} v(mean2)={lx_mean} v(coil1)={iavg} v(coil2)={iavg}

.save v(lx) v(pvin) v(pgnd) v(pvin_s) i(vpvin) i(vlx_meter) v(vout)

.control
* Both runs step at 50 ps at most, not at the 10 ps print step: the stage's power moves by 0.2%,
* the dead-time share by 1.3%, and the deck takes a third of the CPU (notes on simulation cost).
* first run: mean of LX over the second period, and the duty's step for the second run
tran 10p 32.25n 0 50p
meas tran lx_first_v avg v(lx) from=16.625n to=32.25n
meas tran supply_v avg v(pvin_s) from=16.625n to=32.25n
let step = (1.8 + 1.34*0.06 - lx_first_v) / supply_v
alterparam duty_step = $&step
reset

* second run, the last three of its five periods; the supply's power is taken ahead of its
* bond resistance, which the model adds to both switches
tran 10p 79.125n 0 50p
let p_stage = -v(pvin_s)*i(vpvin) - v(lx)*i(vlx_meter)
meas tran p_stage_w avg p_stage from=32.25n to=79.125n
meas tran iout_a avg i(vlx_meter) from=32.25n to=79.125n
meas tran i_peak_a max i(vlx_meter) from=32.25n to=79.125n
meas tran vout_v avg v(vout) from=32.25n to=79.125n

* LX against PGND: the high side is on above half the supply, and below -0.3 V the low side
* conducts in reverse or through its diode
let lx_rel = v(lx) - v(pgnd)
let hs_on = lx_rel gt 0.5*v(pvin_s)
let dead = lx_rel lt -0.3
let dead_volts = dead * (-lx_rel)
let hs_sq = hs_on * i(vlx_meter) * i(vlx_meter)
let ls_sq = (1 - hs_on - dead) * i(vlx_meter) * i(vlx_meter)
let dead_power = dead * (-lx_rel) * abs(i(vlx_meter))
meas tran hs_share avg hs_on from=32.25n to=79.125n
meas tran dt_share avg dead from=32.25n to=79.125n
meas tran dt_volt_share avg dead_volts from=32.25n to=79.125n
meas tran hs_i2 avg hs_sq from=32.25n to=79.125n
meas tran ls_i2 avg ls_sq from=32.25n to=79.125n
meas tran dt_power_w avg dead_power from=32.25n to=79.125n

.endc

.end
