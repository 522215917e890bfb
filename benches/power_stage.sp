* power stage dead time at the power gates

.param period=15.625n t0=1n
.param iavg=80m
.param duty='(1.8 + iavg*2.6)/vdd + 0.035'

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

* coil into the held output, starting at the mean current
lcoil lx coil_r 100n
rcoil coil_r vout 1.34
vout vout 0 1.8
ipreset 0 lx pwl(0 {iavg} 10p 0)

.save v(pvin) v(pgnd) v(xseg0.hs_gate) v(xseg1.hs_gate) v(xseg2.hs_gate) v(xseg3.hs_gate)
+ v(xseg0.ls_gate) v(xseg1.ls_gate) v(xseg2.ls_gate) v(xseg3.ls_gate)
.tran 10p {t0+2*period+4n} 0 50p

* The operating point goes straight to source stepping: Newton and both gmin steppings fail on the
* latches of gate_timing, which cost more than half of each run. The 50 ps step ceiling in place of
* the 10 ps print step moves the dead time by under 2 ps (notes on simulation cost).
.option gminsteps=0

* Shoot-through can run from any segment's high side to any segment's low side, so each edge is
* taken from the last high side to turn off (largest VGS) and the first low side to turn on.
* A gate counts as on beyond 0.6 V from its source, the typical threshold at 0.1 uA/um.
.param tw={t0+period-1n}
* The low side turns on when LX has fallen, which at ss_hot can come after the next clock edge,
* so its edge is looked for only after the second cycle's OFF edge.
.param toff={t0+period+duty*period}
.meas tran hs_off_1 when par('max(max(v(pvin)-v(xseg0.hs_gate), v(pvin)-v(xseg1.hs_gate)), max(v(pvin)-v(xseg2.hs_gate), v(pvin)-v(xseg3.hs_gate)))')=0.6 td={tw} fall=1
.meas tran ls_on_1 when par('max(max(v(xseg0.ls_gate), v(xseg1.ls_gate)), max(v(xseg2.ls_gate), v(xseg3.ls_gate)))-v(pgnd)')=0.6 td={toff} rise=1
.meas tran ls_off_1 when par('max(max(v(xseg0.ls_gate), v(xseg1.ls_gate)), max(v(xseg2.ls_gate), v(xseg3.ls_gate)))-v(pgnd)')=0.6 td={tw} fall=1
.meas tran hs_on_1 when par('max(max(v(pvin)-v(xseg0.hs_gate), v(pvin)-v(xseg1.hs_gate)), max(v(pvin)-v(xseg2.hs_gate), v(pvin)-v(xseg3.hs_gate)))')=0.6 td={tw} rise=1

* dead time of each edge in the second cycle, the first after the start; the run goes 4 ns
* into the third cycle, since the low side turns off only at the delayed set edge
.meas tran dead_hs_to_ls_ns param='1e9*(ls_on_1-hs_off_1)'
.meas tran dead_ls_to_hs_ns param='1e9*(hs_on_1-ls_off_1)'
.meas tran dead_time_min_ns param='min(dead_hs_to_ls_ns, dead_ls_to_hs_ns)'

.end
