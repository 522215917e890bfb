* power stage testbench, device peaks at the high-side turn-off

.option method=gear reltol=1e-4
.param period=15.625n t0=2n

* Mean coil current; 96 mA gives a turn-off near 150 mA and 246 mA one near 300 mA (the current limit).
* The output is held at 1.8 V, so the duty sets the current. The 0.035 covers the unequal delays of
* the set and reset paths through gate_timing and the drivers.
.param iavg=96m
.param duty='(1.8 + iavg*2.6)/vdd + 0.035'

* supply trace and 1 uF off-chip capacitor, as on the board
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

* control supply, one bond each
vavdd_meter vin avdd_m 0
lavdd avdd_m avdd_1 1n
ravdd avdd_1 avdd 50m
cavdd avdd agnd 200p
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
xseg0 pvin pgnd lx hs_on ls_on en power_segment
xseg1 pvin pgnd lx hs_on ls_on en power_segment
xseg2 pvin pgnd lx hs_on ls_on en power_segment
xseg3 pvin pgnd lx hs_on ls_on en power_segment
ven_src en_src agnd {vdd}
ren en_src en 1k
xdecap pvin pgnd input_decap

* LX bond wire, coil and held output
llx lx lx_1 1n
rlx lx_1 lx_pad 50m
lcoil lx_pad coil_r 100n
rcoil coil_r coil_m 1.34
vcoil_meter coil_m vout 0
vout vout 0 1.8

* start with the coil carrying the mean current
ipreset 0 lx_pad pwl(0 {iavg} 10p 0)

.save v(pvin) v(pgnd) v(lx) v(sup) v(hs_on) v(ls_on)
+ v(xseg0.hs_gate) v(xseg0.ls_gate) i(vcoil_meter)
.tran 10p {t0+8*period}

* window, the last four cycles
.param tw1={t0+4*period} tw2={t0+8*period}

* coil current at the high-side turn-off
.meas tran coil_peak_ma max par('1000*i(vcoil_meter)') from={tw1} to={tw2}

* dead times at the power gates, at the threshold crossings (0.6 V from the source)
.meas tran dead_hs_to_ls trig par('v(pvin)-v(xseg0.hs_gate)') val=0.6 td={tw1} fall=1
+ targ par('v(xseg0.ls_gate)-v(pgnd)') val=0.6 td={tw1} rise=1
.meas tran dead_ls_to_hs trig par('v(xseg0.ls_gate)-v(pgnd)') val=0.6 td={tw1} fall=1
+ targ par('v(pvin)-v(xseg0.hs_gate)') val=0.6 td={tw1} rise=1
.meas tran dead_hs_to_ls_ps param='dead_hs_to_ls*1e12'
.meas tran dead_ls_to_hs_ps param='dead_ls_to_hs*1e12'

* device stress, as the board model prints it
.meas tran hs_vgs_peak_v max par('abs(v(pvin)-v(xseg0.hs_gate))') from={tw1} to={tw2}
.meas tran hs_vds_peak_v max par('abs(v(pvin)-v(lx))') from={tw1} to={tw2}
.meas tran ls_vgs_peak_v max par('abs(v(xseg0.ls_gate)-v(pgnd))') from={tw1} to={tw2}
.meas tran ls_vds_peak_v max par('abs(v(lx)-v(pgnd))') from={tw1} to={tw2}
.meas tran pvin_ring_v max par('abs(v(pvin)-v(pgnd)-vdd)') from={tw1} to={tw2}
.meas tran lx_undershoot_v min par('v(lx)-v(pgnd)') from={tw1} to={tw2}
.meas tran ls_gate_min_v min par('v(xseg0.ls_gate)-v(pgnd)') from={tw1} to={tw2}
.meas tran ls_on_min_v min par('v(ls_on)-v(pgnd)') from={tw1} to={tw2}

* margins against the limits of the device-peak row
.meas tran vds_margin_v param='min(vdd+1.0-hs_vds_peak_v, vdd+1.0-ls_vds_peak_v)'
.meas tran vgs_margin_v param='min(vdd+0.3-hs_vgs_peak_v, vdd+0.3-ls_vgs_peak_v)'
.meas tran device_margin_v param='min(min(vds_margin_v, vgs_margin_v), 0.3-pvin_ring_v)'

.end
