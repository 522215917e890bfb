model parameters of the four-segment stage at 1.8 V and 60 mA

.param period=15.625n t0=1n
.param iavg=60m
.param duty='(1.8 + iavg*2.6)/vdd + 0.065'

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
* the mean current. The duty is open loop, and a held output let the mean current drift by
* tens of mA within the run.
vlx_meter lx lx_m 0
lcoil lx_m coil_r 100n
rcoil coil_r vout 1.34
rmean1 lx mean1 1k
cmean1 mean1 0 20p
rmean2 mean1 mean2 1k
cmean2 mean2 0 20p
bout vout 0 V = v(mean2) - 1.34*iavg
ipreset 0 lx_m pwl(0 {iavg} 10p 0)
.ic v(mean1)={1.8 + 1.34*iavg} v(mean2)={1.8 + 1.34*iavg}

.save v(lx) v(pvin) v(pgnd) i(vpvin) i(vlx_meter)
.tran 10p {t0+6*period}

* last three periods; the supply's power is taken ahead of its bond resistance, which the
* model adds to both switches
.param tw1={t0+3*period} tw2={t0+6*period}
.meas tran p_stage_w avg par('-vdd*i(vpvin) - v(lx)*i(vlx_meter)') from={tw1} to={tw2}
.meas tran iout_a avg i(vlx_meter) from={tw1} to={tw2}
.meas tran i_peak_a max i(vlx_meter) from={tw1} to={tw2}
.meas tran vout_v avg v(vout) from={tw1} to={tw2}

* LX against PGND: the high side is on above half the supply, and below -0.3 V the low side
* conducts in reverse or through its diode
.meas tran hs_share avg par('(v(lx)-v(pgnd)) > 0.5*vdd') from={tw1} to={tw2}
.meas tran dt_share avg par('(v(lx)-v(pgnd)) < -0.3') from={tw1} to={tw2}
.meas tran dt_volt_share avg par('((v(lx)-v(pgnd)) < -0.3) * (v(pgnd)-v(lx))') from={tw1} to={tw2}
.meas tran hs_i2 avg par('((v(lx)-v(pgnd)) > 0.5*vdd) * i(vlx_meter) * i(vlx_meter)') from={tw1} to={tw2}
.meas tran ls_i2 avg par('(1 - ((v(lx)-v(pgnd)) > 0.5*vdd)) * i(vlx_meter) * i(vlx_meter)') from={tw1} to={tw2}

.end
