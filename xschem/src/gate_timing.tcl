# Gate timing

cell gate_timing {AVDD AGND CLK OFF TRIP FORCE_CCM RUN HS_ON LS_ON DCM_FLAG}

# static gates on AVDD and AGND
proc nmos {name d g s w reason} {
    device M$name sg13_hv_nmos [list D $d G $g S $s B AGND] "w=$w l=0.45u ng=1 m=1 model=sg13_hv_nmos" $reason
}

proc pmos {name d g s w reason} {
    device M$name sg13_hv_pmos [list D $d G $g S $s B AVDD] "w=$w l=0.4u ng=1 m=1 model=sg13_hv_pmos" $reason
}

proc inverter {name in out {wn 0.6u} {wp 1.5u} {reason "logic inverter"}} {
    nmos ${name}N $out $in AGND $wn $reason
    pmos ${name}P $out $in AVDD $wp $reason
}

proc nand2 {name a b out {wn 1u} {wp 1.5u} {reason "logic gate"}} {
    nmos ${name}NA $out $a ${name}_n $wn $reason
    nmos ${name}NB ${name}_n $b AGND $wn $reason
    pmos ${name}PA $out $a AVDD $wp $reason
    pmos ${name}PB $out $b AVDD $wp $reason
}

proc nand3 {name a b c out {wn 1.2u} {wp 1.5u} {reason "logic gate"}} {
    nmos ${name}NA $out $a ${name}_n1 $wn $reason
    nmos ${name}NB ${name}_n1 $b ${name}_n2 $wn $reason
    nmos ${name}NC ${name}_n2 $c AGND $wn $reason
    pmos ${name}PA $out $a AVDD $wp $reason
    pmos ${name}PB $out $b AVDD $wp $reason
    pmos ${name}PC $out $c AVDD $wp $reason
}

proc nand4 {name a b c d out {wn 1.5u} {wp 1.5u} {reason "logic gate"}} {
    nmos ${name}NA $out $a ${name}_n1 $wn $reason
    nmos ${name}NB ${name}_n1 $b ${name}_n2 $wn $reason
    nmos ${name}NC ${name}_n2 $c ${name}_n3 $wn $reason
    nmos ${name}ND ${name}_n3 $d AGND $wn $reason
    pmos ${name}PA $out $a AVDD $wp $reason
    pmos ${name}PB $out $b AVDD $wp $reason
    pmos ${name}PC $out $c AVDD $wp $reason
    pmos ${name}PD $out $d AVDD $wp $reason
}

proc nor2 {name a b out {wn 0.6u} {wp 3u} {reason "logic gate"}} {
    nmos ${name}NA $out $a AGND $wn $reason
    nmos ${name}NB $out $b AGND $wn $reason
    pmos ${name}PA ${name}_p $a AVDD $wp $reason
    pmos ${name}PB $out $b ${name}_p $wp $reason
}

# out = !(a1 a2 + b)
proc aoi21 {name a1 a2 b out {wn 1u} {wp 3u} {reason "latch gate"}} {
    nmos ${name}NA1 $out $a1 ${name}_n $wn $reason
    nmos ${name}NA2 ${name}_n $a2 AGND $wn $reason
    nmos ${name}NB $out $b AGND $wn $reason
    pmos ${name}PA1 ${name}_p $a1 AVDD $wp $reason
    pmos ${name}PA2 ${name}_p $a2 AVDD $wp $reason
    pmos ${name}PB $out $b ${name}_p $wp $reason
}

# inverter driving only when en is high and en_b low
proc clocked_inverter {name in out en en_b reason} {
    pmos ${name}PI ${name}_p $in AVDD 1.5u $reason
    pmos ${name}PE $out $en_b ${name}_p 1.5u $reason
    nmos ${name}NE $out $en ${name}_n 0.6u $reason
    nmos ${name}NI ${name}_n $in AGND 0.6u $reason
}

# delay stage: small inverter into a MIM load
proc delay_stage {name in out cap reason} {
    device M${name}N sg13_hv_nmos [list D $out G $in S AGND B AGND] "w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos" $reason
    device M${name}P sg13_hv_pmos [list D $out G $in S AVDD B AVDD] "w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos" $reason
    device C${name} cap_cmim [list c0 $out c1 AGND] "w=$cap l=$cap m=1 model=cap_cmim" $reason
}

# input conditioning
inverter RUNI RUN run_b
inverter FCI FORCE_CCM force_b
inverter CLKI CLK clk_b 1u 2.5u "clock for the flag latch"

# leading-edge set pulse, also the blanking time
# The latch is set-dominant for the 0.7 ns of this pulse, so an OFF left high from the previous
# cycle until the ramp has reset cannot end the new high-side pulse before it starts.
delay_stage BD1 CLK blank_1 5u "blanking 0.7 ns, covers ramp reset and comparator recovery"
delay_stage BD2 blank_1 blank_2 5u "blanking delay"
inverter BD3 blank_2 clk_late_b
nand3 SETG CLK clk_late_b RUN set_b
inverter SETI set_b set 1u 2.5u "set pulse into latch and ZCD clear"

# PWM latch, set-dominant
nor2 RSTG OFF run_b reset_b
aoi21 PWM reset_b pwm set pwm_b
inverter PWMI pwm_b pwm 1u 2.5u "latch output"

# skip filter: a low pulse of pwm shorter than 0.6 ns never reaches the high side
delay_stage SK1 pwm skip_1 5u "skip filter 0.6 ns"
delay_stage SK2 skip_1 skip_2 5u "skip filter delay"
nor2 HSQ pwm skip_2 hs_request_b
inverter HSQI hs_request_b hs_request

# high-side command, after the low side has been off for the dead time
nor2 HSG hs_request_b ls_late hs_pre
inverter HSB1 hs_pre hs_mid 1u 2.5u "buffer"
inverter HSB2 hs_mid HS_ON 4u 10u "drives four segments and the dead-time chain"
delay_stage HD1 HS_ON hs_late_b 3u "dead time after high-side turn-off"
inverter HD2 hs_late_b hs_late

# low-side command, after the high side has been off for the dead time
nor2 LSA hs_request hs_late ls_free
# zcd_set_b cuts the low side at once, and zcd_b holds it off before zcd_set_b can return
nand4 LSG zcd_set_b zcd_b ls_free RUN ls_pre_b 2u 1.5u "low-side gate, ZCD cut path on the top input"
inverter LSBUF ls_pre_b LS_ON 4u 10u "drives four segments, the ZCD and the dead-time chain"
delay_stage LD1 LS_ON ls_late_b 1.5u "dead time after low-side turn-off"
inverter LD2 ls_late_b ls_late

# ZCD latch, set by TRIP while the low side is on, cleared at the clock edge
nand3 ZSG TRIP LS_ON force_b zcd_set_b
inverter ZSI zcd_set_b zcd_set
nor2 ZQ set zcd_b zcd
nor2 ZQB zcd_set zcd zcd_b

# DCM flag latch, open while CLK is low and holding through the high half
nand2 DFD zcd_b RUN flag_d
clocked_inverter DFI flag_d flag_b clk_b CLK "flag latch input, open while CLK is low"
inverter DFO flag_b DCM_FLAG 1u 2.5u "flag output and keeper"
clocked_inverter DFK DCM_FLAG flag_b CLK clk_b "flag keeper, holds while CLK is high"

# wire loads
wire CLK 5f
wire OFF 5f
wire TRIP 5f
wire RUN 5f
wire HS_ON 40f
wire LS_ON 40f
wire DCM_FLAG 5f
wire set 3f
wire pwm 3f
wire hs_late 3f
wire ls_late 3f
wire zcd 2f
