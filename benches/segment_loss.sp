* stage loss of four segments at 1.8 V and 80 mA

.param period=15.625n t0=1n
.param dead=0.4n edge=0.1n
.param duty='(1.8 + 80m*2.5)/vdd'

* supply straight onto the pads
vpvin pvin 0 {vdd}
ven en 0 {vdd}

* commands from gate_timing at AVDD level, break-before-make on both edges
vhs hs_on 0 pulse(0 {vdd} {t0} {edge} {edge} {duty*period-edge} {period})
vls ls_on 0 pulse(0 {vdd} {t0+duty*period+dead} {edge} {edge} {(1-duty)*period-2*dead-edge} {period})

xseg0 pvin 0 lx0 hs_on ls_on en power_segment
xseg1 pvin 0 lx1 hs_on ls_on en power_segment
xseg2 pvin 0 lx2 hs_on ls_on en power_segment
xseg3 pvin 0 lx3 hs_on ls_on en power_segment
vlx0 lx0 lx 0
vlx1 lx1 lx 0
vlx2 lx2 lx 0
vlx3 lx3 lx 0

* coil into the held output, starting at the load current
vlx_meter lx lx_m 0
lcoil lx_m coil_r 100n
rcoil coil_r vout 1.34
vout vout 0 1.8
ipreset 0 lx_m pwl(0 80m 10p 0)

.save v(lx) i(vpvin) i(vlx_meter)
.tran 10p {t0+8*period}

* last four periods
.param tw1={t0+4*period} tw2={t0+8*period}
.meas tran pin_avg avg par('-vdd*i(vpvin)') from={tw1} to={tw2}
.meas tran plx_avg avg par('v(lx)*i(vlx_meter)') from={tw1} to={tw2}
.meas tran iout_ma avg par('1000*i(vlx_meter)') from={tw1} to={tw2}
.meas tran stage_loss_mw param='1000*(pin_avg-plx_avg)'

.end
