* morbuck board and package

* Supplies, bond wires, coil and output capacitor around one morbuck.
* Bond wires are 1 nH and 50 mohm; PVIN and PGND have two each.
.subckt board VSUP DSUP VLOAD CLK_SRC RST_SRC S0_SRC S1_SRC
+ T0_SRC T1_SRC T2_SRC T3_SRC T4_SRC VREF_SRC IBIAS_SRC

* supply trace and 1 uF off-chip capacitor
Lsup VSUP sup_l 5n
Rsup sup_l vin 50m
Cin vin cin_esr 1u
Rin_esr cin_esr cin_esl 20m
Lin_esl cin_esl 0 0.5n
Cdsup DSUP 0 100n

* package
Lpvin1 vin pvin_1 1n
Rpvin1 pvin_1 PVIN 50m
Lpvin2 vin pvin_2 1n
Rpvin2 pvin_2 PVIN 50m
Lpgnd1 0 pgnd_1 1n
Rpgnd1 pgnd_1 PGND 50m
Lpgnd2 0 pgnd_2 1n
Rpgnd2 pgnd_2 PGND 50m
Vavdd_meter vin avdd_m 0
Lavdd avdd_m avdd_1 1n
Ravdd avdd_1 AVDD 50m
Lagnd 0 agnd_1 1n
Ragnd agnd_1 AGND 50m
Vdvdd_meter DSUP dvdd_m 0
Ldvdd dvdd_m dvdd_1 1n
Rdvdd dvdd_1 DVDD 50m
Llx LX lx_1 1n
Rlx lx_1 lx_pad 50m
Lsense VLOAD sense_1 1n
Rsense sense_1 VOUT 50m

* coil, 100 nH with Q of 30 at 64 MHz, and the 100 nF output capacitor
Lcoil lx_pad coil_r 100n
Rcoil coil_r coil_m 1.34
Vcoil_meter coil_m VLOAD 0
* input capacitance of the load, which also carries it while the capacitor ESL current builds up
Cload VLOAD 0 100p
Cout VLOAD cout_esr 100n
Rout_esr cout_esr cout_esl 5m
Lout_esl cout_esl 0 0.3n

* control inputs through 50 ohm, each pad 0.3 pF
Rclk CLK_SRC CLK 50
Cclk CLK 0 0.3p
Rrst RST_SRC RST_N 50
Crst RST_N 0 0.3p
Rs0 S0_SRC S0 50
Cs0 S0 0 0.3p
Rs1 S1_SRC S1 50
Cs1 S1 0 0.3p
Rt0 T0_SRC TRIM0 50
Rt1 T1_SRC TRIM1 50
Rt2 T2_SRC TRIM2 50
Rt3 T3_SRC TRIM3 50
Rt4 T4_SRC TRIM4 50

* references: VREF through 1 kohm and 10 pF, IBIAS straight into the pin
Rvref VREF_SRC VREF 1k
Cvref VREF 0 10p
Vibias_meter IBIAS_SRC IBIAS 0

xdut PVIN PGND AVDD AGND DVDD LX VOUT VREF IBIAS CLK RST_N S0 S1
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 morbuck

* probes
Bhs_vgs hs_vgs 0 V=abs(v(PVIN) - v(xdut.xseg0.hs_gate))
Bhs_vds hs_vds 0 V=abs(v(PVIN) - v(LX))
Bls_vgs ls_vgs 0 V=abs(v(xdut.xseg0.ls_gate) - v(PGND))
Bls_vds ls_vds 0 V=abs(v(LX) - v(PGND))
Bpvin_ring pvin_ring 0 V=abs(v(PVIN) - v(PGND) - v(VSUP))
Bmargin margin 0 V=min(min(v(VSUP) + 1.0 - max(v(hs_vds), v(ls_vds)), v(VSUP) + 0.3 - max(v(hs_vgs), v(ls_vgs))),
+ 0.3 - v(pvin_ring))
.ends board

* peaks of the power devices of segment 0, which is always enabled, and
* the ringing of the supply across the pads, after the start (t_quiet, set by
* each testbench)
.save v(xb.hs_vgs) v(xb.hs_vds) v(xb.ls_vgs) v(xb.ls_vds) v(xb.pvin_ring)
.meas tran hs_vgs_peak_v max v(xb.hs_vgs) from={t_quiet}
.meas tran hs_vds_peak_v max v(xb.hs_vds) from={t_quiet}
.meas tran ls_vgs_peak_v max v(xb.ls_vgs) from={t_quiet}
.meas tran ls_vds_peak_v max v(xb.ls_vds) from={t_quiet}
.meas tran pvin_ring_v max v(xb.pvin_ring) from={t_quiet}

* Smallest margin to the device-peak limits (|VDS| within the run's supply plus 1.0 V, |VGS| within the
* supply plus 0.3 V, PVIN ringing within 0.3 V), taken from a probe because measures of kind param
* fail when a control section runs the transient.
.save v(xb.margin)
.meas tran device_margin_v min v(xb.margin) from={t_quiet}

* supplies and references
Vsup vsup 0 {vdd}
Vdsup dsup 0 {vdd_core}
Vvref vref_src 0 0.6
Iibias vsup ibias_src 10u

* 64 MHz clock with 100 ps edges, first rising edge at 5 ns
Vclk clk_src 0 pulse(0 {vdd_core} 5n 100p 100p 7.7125n 15.625n)

* mid trim code 10000
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd_core}

* the load is a current v(vload)/v(rload), rload set by each testbench
Bload vload 0 I=v(vload)/v(rload)

xb vsup dsup vload clk_src rst_src s0_src s1_src t0 t1 t2 t3 t4 vref_src ibias_src board
