model parameters of one extracted power segment

.param period=15.625n t0=1n dead=0.4n edge=0.1n
.param duty=0.55 iseg=15m

* high side on, a quarter of 60 mA drawn from LX
vpvin_hs pvin_hs 0 {vdd}
ven en 0 {vdd}
xhs pvin_hs 0 lx_hs en 0 en power_segment
ihs lx_hs 0 {iseg}

* low side on, the same current drawn from PGND through LX as when the coil freewheels
vpvin_ls pvin_ls 0 {vdd}
xls pvin_ls 0 lx_ls 0 en en power_segment
ils lx_ls 0 {iseg}

* switching with LX open: the charge from PVIN holds the drivers' and the power gates' charge
* and that of the segment's own LX node
vpvin_q pvin_q 0 {vdd}
vhs hs_on 0 pulse(0 {vdd} {t0} {edge} {edge} {duty*period-edge} {period})
vls ls_on 0 pulse(0 {vdd} {t0+duty*period+dead} {edge} {edge} {(1-duty)*period-2*dead-edge} {period})
xq pvin_q 0 lx_q hs_on ls_on en power_segment

.save v(lx_hs) v(lx_ls) v(lx_q) i(vpvin_q) v(pvin_hs)
.tran 10p {t0+3*period}

.param tw1={t0+2*period-0.5n} tw2={t0+3*period-0.5n}
.meas tran hs_drop find par('v(pvin_hs)-v(lx_hs)') at={tw1}
.meas tran ls_drop find v(lx_ls) at={tw1}
.meas tran r_hs_ohm param='hs_drop/iseg'
.meas tran r_ls_ohm param='-ls_drop/iseg'
.meas tran q_gate_pc integ par('-1e12*i(vpvin_q)') from={tw1} to={tw2}

.end
