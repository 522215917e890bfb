* power stage testbench, open loop at 1.8 V and 80 mA

.option method=gear reltol=1e-4
.param period=15.625n duty=0.6 t0=2n

* supply, trace and 1 uF off-chip capacitor
vsup sup 0 {vdd}
lsup sup sup_l 5n
rsup sup_l vin 50m
cin vin cin_esr 1u
rin_esr cin_esr cin_esl 20m
lin_esl cin_esl 0 0.5n

* two bond wires each on PVIN and PGND
vpvin_meter vin pvin_m 0
lpvin1 pvin_m pvin_1 1n
rpvin1 pvin_1 pvin 50m
lpvin2 pvin_m pvin_2 1n
rpvin2 pvin_2 pvin 50m
lpgnd1 0 pgnd_1 1n
rpgnd1 pgnd_1 pgnd 50m
lpgnd2 0 pgnd_2 1n
rpgnd2 pgnd_2 pgnd 50m

* control supply
vavdd_meter vin avdd_m 0
lavdd avdd_m avdd_1 1n
ravdd avdd_1 avdd 50m
cavdd avdd agnd 20p
lagnd 0 agnd_1 1n
ragnd agnd_1 agnd 50m

* clock and comparator output through 50 ohm
* OFF falls 0.5 ns after the next clock edge, as the comparator does after the ramp reset.
vclk clk_src agnd pulse(0 {vdd} {t0} 100p 100p {period/2-100p} {period})
rclk clk_src clk 50
voff off_src agnd pulse(0 {vdd} {t0+duty*period} 100p 100p {(1-duty)*period+0.4n} {period})
roff off_src off 50
vtrip trip agnd 0
vforce force agnd 0
vrun run_src agnd pwl(0 0 1n 0 1.1n {vdd})
rrun run_src run 50

* gate timing and four segments
xtiming avdd agnd clk off trip force run hs_on ls_on dcm_flag en agnd lx agnd gate_timing
xseg0 pvin pgnd lx0 hs_on ls_on en power_segment
xseg1 pvin pgnd lx1 hs_on ls_on en power_segment
xseg2 pvin pgnd lx2 hs_on ls_on en power_segment
xseg3 pvin pgnd lx3 hs_on ls_on en power_segment
ven_src en_src agnd {vdd}
ren en_src en 1k
vlx0 lx0 lx 0
vlx1 lx1 lx 0
vlx2 lx2 lx 0
vlx3 lx3 lx 0
xdecap pvin pgnd input_decap

* LX bond wire, coil, output capacitor and 22.5 ohm load
llx lx lx_1 1n
rlx lx_1 lx_pad 50m
lcoil lx_pad coil_r 100n
rcoil coil_r coil_m 1.34
vcoil_meter coil_m vout 0
cout vout cout_esr 100n
rout_esr cout_esr 0 5m
rload vout 0 22.5

* start in steady state, with the coil carrying the load current
.ic v(vout)=1.8
ipreset 0 lx_pad pwl(0 80m 10p 0)

* unloaded segment for the switching charge, LX open
vq q_src 0 {vdd}
rq q_src q_pvin 0.1
cq q_pvin 0 1n
vq_meter q_pvin q_in 0
vqhs qhs_src 0 pulse(0 {vdd} {t0+0.5n} 100p 100p {duty*period-1n} {period})
rqhs qhs_src q_hs 50
vqls qls_src 0 pulse(0 {vdd} {t0+duty*period} 100p 100p {(1-duty)*period-1n} {period})
rqls qls_src q_ls 50
xq q_in 0 q_lx q_hs q_ls q_en power_segment
vqen q_en 0 {vdd}

.save v(pvin) v(pgnd) v(lx) v(vout) v(clk) v(off) v(hs_on) v(ls_on) v(dcm_flag)
+ v(xseg0.hs_gate) v(xseg0.ls_gate) i(vlx0) i(vpvin_meter) i(vavdd_meter) i(vcoil_meter) i(vq_meter) v(vin) v(avdd)
.tran 10p {t0+16*period}

* measurement window, the last eight cycles
.param tw1={t0+8*period} tw2={t0+16*period}
.param t_on={t0+8*period+0.4*duty*period} t_off={t0+8*period+(duty+0.6*(1-duty))*period}

* dead times at the power gates, 50 % crossings
.meas tran dead_hs_to_ls trig par('v(xseg0.hs_gate)-v(pgnd)') val='vdd/2' td={tw1} rise=1 targ par('v(xseg0.ls_gate)-v(pgnd)') val='vdd/2' td={tw1} rise=1
.meas tran dead_ls_to_hs trig par('v(xseg0.ls_gate)-v(pgnd)') val='vdd/2' td={tw1} fall=1 targ par('v(xseg0.hs_gate)-v(pgnd)') val='vdd/2' td={tw1} fall=1
.meas tran hs_delay trig v(clk) val='vdd/2' td={tw1-1n} rise=1 targ par('v(xseg0.hs_gate)-v(pgnd)') val='vdd/2' td={tw1-1n} fall=1
.meas tran dead_hs_to_ls_ps param='dead_hs_to_ls*1e12'
.meas tran dead_ls_to_hs_ps param='dead_ls_to_hs*1e12'
.meas tran clk_to_hs_gate_ps param='hs_delay*1e12'

* on-resistance per segment, mid phase
.meas tran hs_vds find par('v(pvin)-v(lx0)') at={t_on}
.meas tran hs_i find i(vlx0) at={t_on}
.meas tran ls_vds find par('v(lx0)-v(pgnd)') at={t_off}
.meas tran ls_i find i(vlx0) at={t_off}
.meas tran hs_ron_ohm param='hs_vds/hs_i'
.meas tran ls_ron_ohm param='-ls_vds/ls_i'

* switching charge of one unloaded segment per cycle
.meas tran q_avg avg i(vq_meter) from={tw1} to={tw2}
.meas tran segment_charge_pc param='q_avg*period*1e12'

* efficiency, output energy change included
.meas tran pin_avg avg par('v(vin)*(i(vpvin_meter)+i(vavdd_meter))') from={tw1} to={tw2}
.meas tran pload avg par('v(vout)*v(vout)/22.5') from={tw1} to={tw2}
.meas tran vout1 find v(vout) at={tw1}
.meas tran vout2 find v(vout) at={tw2}
.meas tran il1 find i(vcoil_meter) at={tw1}
.meas tran il2 find i(vcoil_meter) at={tw2}
.meas tran vout_v avg v(vout) from={tw1} to={tw2}
.meas tran iout_ma avg par('i(vcoil_meter)*1000') from={tw1} to={tw2}
.meas tran efficiency_pct param='100*(pload+(0.5*100n*(vout2*vout2-vout1*vout1)+0.5*100n*(il2*il2-il1*il1))/(tw2-tw1))/pin_avg'
.meas tran avdd_ma avg par('i(vavdd_meter)*1000') from={tw1} to={tw2}

* device stress, die supply and ringing
.meas tran hs_vgs_max max par('v(pvin)-v(xseg0.hs_gate)') from={tw1} to={tw2}
.meas tran hs_vds_max max par('v(pvin)-v(lx)') from={tw1} to={tw2}
.meas tran ls_vgs_max max par('v(xseg0.ls_gate)-v(pgnd)') from={tw1} to={tw2}
.meas tran ls_vds_max max par('v(lx)-v(pgnd)') from={tw1} to={tw2}
.meas tran lx_undershoot min par('v(lx)-v(pgnd)') from={tw1} to={tw2}
.meas tran pvin_max max par('v(pvin)-v(pgnd)') from={tw1} to={tw2}
.meas tran pvin_min min par('v(pvin)-v(pgnd)') from={tw1} to={tw2}
.meas tran pvin_avg avg par('v(pvin)-v(pgnd)') from={tw1} to={tw2}
.meas tran pvin_ringing_mv param='1000*max(pvin_max-pvin_avg,pvin_avg-pvin_min)'
.meas tran pvin_ringing_pp_mv param='1000*(pvin_max-pvin_min)'
.meas tran dcm_flag_max max v(dcm_flag) from={tw1} to={tw2}

.end
