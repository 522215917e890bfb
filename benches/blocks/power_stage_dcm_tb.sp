* power stage testbench, ZCD latch and DCM flag at 1.2 V and 20 mA

.option method=gear reltol=1e-4
.param period=15.625n
.param t_on=3.2n
.param t_edge='2n'

* supply with off-chip 1 uF and two bond wires each on PVIN and PGND
vsup sup_source 0 {vdd}
lsup sup_source sup_1 10n
rsup sup_1 board 0.1
cboard board board_1 1u
lboard board_1 board_2 0.5n
rboard board_2 0 20m
vpins board board_pins 0
lpvin_a board_pins pvin_a 1n
rpvin_a pvin_a pvin 50m
lpvin_b board_pins pvin_b 1n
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

* clock and comparator OFF pulse at fixed duty, through 50 ohm
vclk clk_source 0 pulse(0 {vdd} {t_edge} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
voff off_source 0 pulse(0 {vdd} {t_edge+t_on} 100p 100p {period-t_on+0.3n-100p} {period})
roff off_source off 50

* TRIP while the low side conducts in cycles 3 and 4, and once during the high-side pulse of cycle 5
vtrip trip_source 0 pwl(0 0
+ {t_edge+3*period+9n} 0 {t_edge+3*period+9.1n} {vdd} {t_edge+3*period+11n} {vdd} {t_edge+3*period+11.1n} 0
+ {t_edge+4*period+9n} 0 {t_edge+4*period+9.1n} {vdd} {t_edge+4*period+11n} {vdd} {t_edge+4*period+11.1n} 0
+ {t_edge+5*period+2n} 0 {t_edge+5*period+2.1n} {vdd} {t_edge+5*period+4n} {vdd} {t_edge+5*period+4.1n} 0)
rtrip trip_source trip 50
vforce force_source 0 0
rforce force_source force_ccm 50
vrun run_source 0 pwl(0 0 1n 0 1.1n {vdd})
rrun run_source run 50

* one segment enabled
ven en_source 0 {vdd}
ren en_source en 50
voff_en en_off 0 0

xtiming avdd 0 clk off trip force_ccm run hs_on ls_on dcm_flag en_off 0 lx 0 gate_timing
cflag dcm_flag 0 10f
xs1 pvin pgnd lx hs_on ls_on en power_segment
xs2 pvin pgnd lx hs_on ls_on en_off power_segment
xs3 pvin pgnd lx hs_on ls_on en_off power_segment
xs4 pvin pgnd lx hs_on ls_on en_off power_segment
xdecap pvin pgnd input_decap

* LX bond wire, coil, output capacitor and load
llx lx lx_1 1n
rlx lx_1 lx_pad 50m
lcoil lx_pad coil_1 100n
vcoil coil_1 coil_2 0
rcoil coil_2 vout 1.34
cout vout 0 100n
rload vout 0 60
.ic v(vout)=1.2

.save v(clk) v(trip) v(ls_on) v(hs_on) v(dcm_flag) v(xs1.ls_gate) v(xs2.ls_gate) v(xs2.hs_gate) v(pvin)
.tran 5p {t_edge+7*period+2n}

* low side cut by TRIP and held off to the clock edge
.meas tran trip_to_ls_off trig v(trip) val='vdd/2' td='t_edge+3*period+8n' rise=1 targ v(ls_on) val='vdd/2' td='t_edge+3*period+8n' fall=1
.meas tran trip_to_gate_off trig v(trip) val='vdd/2' td='t_edge+3*period+8n' rise=1 targ v(xs1.ls_gate) val='vdd/2' td='t_edge+3*period+8n' fall=1
.meas tran trip_to_ls_off_ps param='trip_to_ls_off*1e12'
.meas tran trip_to_gate_off_ps param='trip_to_gate_off*1e12'
.meas tran ls_on_after_trip_max max v(ls_on) from='t_edge+3*period+10.1n' to='t_edge+4*period'

* DCM_FLAG at the logic sampling points, 1 ns after the clock edges ending cycles 3 and 6
.meas tran flag_before_edge find v(dcm_flag) at='t_edge+4*period-0.5n'
.meas tran flag_trip_cycle find v(dcm_flag) at='t_edge+4*period+1n'
.meas tran flag_hs_trip_cycle find v(dcm_flag) at='t_edge+6*period+1n'
.meas tran flag_ccm_cycle find v(dcm_flag) at='t_edge+7*period+1n'

* disabled segments hold their gates off
.meas tran off_segment_ls_gate_max max v(xs2.ls_gate) from='t_edge' to='t_edge+7*period'
.meas tran off_segment_hs_gate_min min par('v(pvin)-v(xs2.hs_gate)') from='t_edge' to='t_edge+7*period'

.end
