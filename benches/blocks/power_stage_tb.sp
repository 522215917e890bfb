* power stage testbench, open loop at 1.8 V and 80 mA

.option method=gear reltol=1e-4
.param period=15.625n
.param t_on=9.4n
.param t_start='2n + 15*period'
.param t_stop='t_start + 10*period'

* supply with off-chip 1 uF and two bond wires each on PVIN and PGND
vsup sup_source 0 {vdd}
lsup sup_source sup_1 10n
rsup sup_1 board 0.1
cboard board board_1 1u
lboard board_1 board_2 0.5n
rboard board_2 0 20m
lpvin_a board pvin_a 1n
rpvin_a pvin_a pvin 50m
lpvin_b board pvin_b 1n
rpvin_b pvin_b pvin 50m
lpgnd_a 0 pgnd_a 1n
rpgnd_a pgnd_a pgnd 50m
lpgnd_b 0 pgnd_b 1n
rpgnd_b pgnd_b pgnd 50m

* control supply through its own bond
vavdd avdd_source 0 {vdd}
lavdd avdd_source avdd_1 1n
ravdd avdd_1 avdd 50m
cavdd avdd 0 50p

* clock, comparator OFF pulse at fixed duty, static controls, all through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
voff off_source 0 pulse(0 {vdd} {2n+t_on} 100p 100p {period-t_on+0.3n-100p} {period})
roff off_source off 50
vtrip trip_source 0 0
rtrip trip_source trip 50
vforce force_source 0 0
rforce force_source force_ccm 50
vrun run_source 0 pwl(0 0 1n 0 1.1n {vdd})
rrun run_source run 50
ven en_source 0 {vdd}
ren en_source en 50

* stage
xtiming avdd 0 clk off trip force_ccm run hs_on ls_on dcm_flag gate_timing
cflag dcm_flag 0 10f
xs1 pvin pgnd lx hs_on ls_on en power_segment
xs2 pvin pgnd lx hs_on ls_on en power_segment
xs3 pvin pgnd lx hs_on ls_on en power_segment
xs4 pvin pgnd lx hs_on ls_on en power_segment
xdecap pvin pgnd input_decap

* probe segment on its own supply with LX unloaded, for the drive charge
vprobe probe_pvin 0 {vdd}
xs5 probe_pvin 0 probe_lx hs_on ls_on en power_segment

* LX bond wire, coil, output capacitor and load
llx lx lx_1 1n
rlx lx_1 lx_pad 50m
lcoil lx_pad coil_1 100n
vcoil coil_1 coil_2 0
rcoil coil_2 vout 1.34
cout vout 0 100n
rload vout 0 22.5
.ic v(vout)=1.8

* start the coil near its average current; the source is gone after 10 ps
ipreset 0 lx_pad pwl(0 80m 10p 0)

.save v(pvin) v(pgnd) v(lx) v(vout) v(hs_on) v(ls_on) v(xs1.hs_gate) v(xs1.ls_gate) i(vsup) i(vcoil) i(vprobe) i(vavdd)
.tran 5p {t_stop}

* dead time at the power gates, 50% of PVIN
.meas tran dead_hs_to_ls trig v(xs1.hs_gate) val='vdd/2' td=t_start rise=1 targ v(xs1.ls_gate) val='vdd/2' td=t_start rise=1
.meas tran dead_ls_to_hs trig v(xs1.ls_gate) val='vdd/2' td=t_start fall=1 targ v(xs1.hs_gate) val='vdd/2' td=t_start fall=1
.meas tran dead_time_hs_to_ls_ps param='dead_hs_to_ls*1e12'
.meas tran dead_time_ls_to_hs_ps param='dead_ls_to_hs*1e12'

* on-resistance per segment, mid-conduction, four equal segments
.meas tran vds_hs find v(pvin,lx) at='t_start+5n'
.meas tran i_hs find i(vcoil) at='t_start+5n'
.meas tran vds_ls find v(pgnd,lx) at='t_start+13n'
.meas tran i_ls find i(vcoil) at='t_start+13n'
.meas tran hs_ron_ohm param='4*vds_hs/i_hs'
.meas tran ls_ron_ohm param='4*vds_ls/i_ls'

* drive charge per segment, one period
.meas tran q_probe integ i(vprobe) from=t_start to='t_start+period'
.meas tran drive_charge_pc param='-q_probe*1e12'

* efficiency over ten whole cycles
.meas tran i_supply avg i(vsup) from=t_start to=t_stop
.meas tran i_control avg i(vavdd) from=t_start to=t_stop
.meas tran vout_rms rms v(vout) from=t_start to=t_stop
.meas tran vout_avg avg v(vout) from=t_start to=t_stop
.meas tran i_coil_avg avg i(vcoil) from=t_start to=t_stop
.meas tran p_load param='vout_rms*vout_rms/22.5'
.meas tran p_in param='-vdd*i_supply'
.meas tran efficiency_pct param='100*p_load/p_in'
.meas tran control_power_mw param='-vdd*i_control*1e3'
.meas tran load_current_ma param='vout_avg/22.5*1e3'

* device stress and supply ringing
.meas tran hs_vgs_max max v(pvin,xs1.hs_gate) from=t_start to=t_stop
.meas tran hs_vds_max max v(pvin,lx) from=t_start to=t_stop
.meas tran ls_vgs_max max v(xs1.ls_gate,pgnd) from=t_start to=t_stop
.meas tran ls_vds_max max v(lx,pgnd) from=t_start to=t_stop
.meas tran ls_vds_min min v(lx,pgnd) from=t_start to=t_stop
.meas tran pvin_max max v(pvin,pgnd) from=t_start to=t_stop
.meas tran pvin_min min v(pvin,pgnd) from=t_start to=t_stop
.meas tran pvin_ringing_pp_mv param='(pvin_max-pvin_min)*1e3'

.end
