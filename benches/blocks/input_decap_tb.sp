* input decoupling testbench, high-side current pulses through the bond wires

.option method=gear reltol=1e-4
.param period=15.625n
.param t_start='10*period'
.param t_stop='t_start + 4*period'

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

xdecap pvin pgnd input_decap

* high-side current of four segments: 150 mA peak coil current, 0.3 ns edges, 60% duty
iload pvin pgnd pulse(0 150m 2n 0.3n 0.3n 9.1n {period})

.save v(pvin) v(pgnd)
.tran 10p {t_stop}

.meas tran pvin_max max par('v(pvin)-v(pgnd)') from=t_start to=t_stop
.meas tran pvin_min min par('v(pvin)-v(pgnd)') from=t_start to=t_stop
.meas tran pvin_avg avg par('v(pvin)-v(pgnd)') from=t_start to=t_stop
.meas tran pvin_ringing_mv param='(pvin_max-pvin_min)*1e3'
.meas tran pvin_overshoot_mv param='(pvin_max-pvin_avg)*1e3'
.meas tran pvin_droop_mv param='(pvin_avg-pvin_min)*1e3'
* largest excursion from the supply, as the device-peak rows take it (at most 0.3 V; 0.2 V for the block)
.meas tran pvin_excursion_mv param='max(pvin_max-vdd, vdd-pvin_min)*1e3'

.end
