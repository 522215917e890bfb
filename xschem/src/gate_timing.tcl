# Gate timing

cell gate_timing {AVDD AGND CLK OFF TRIP FORCE_CCM RUN HS_ON LS_ON DCM_FLAG WIDE}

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

# one-sided delay stages: a narrow device makes the slow edge, a wide one returns at once
proc slow_fall_stage {name in out cap reason} {
    device M${name}N sg13_hv_nmos [list D $out G $in S AGND B AGND] "w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos" $reason
    device M${name}P sg13_hv_pmos [list D $out G $in S AVDD B AVDD] "w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos" "fast return"
    device C${name} cap_cmim [list c0 $out c1 AGND] "w=$cap l=$cap m=1 model=cap_cmim" $reason
}

proc slow_rise_stage {name in out cap reason} {
    device M${name}N sg13_hv_nmos [list D $out G $in S AGND B AGND] "w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos" "fast return"
    device M${name}P sg13_hv_pmos [list D $out G $in S AVDD B AVDD] "w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos" $reason
    device C${name} cap_cmim [list c0 $out c1 AGND] "w=$cap l=$cap m=1 model=cap_cmim" $reason
}

# input conditioning
inverter RUNI RUN run_b
inverter FCI FORCE_CCM force_b
inverter CLKI CLK clk_b 1u 2.5u "clock for the flag latch"
inverter OFFI OFF off_b

# clock taps for the clear pulse and the set window
delay_stage CD1 CLK clk_1 5u "first clock tap, 0.4 ns"
delay_stage CD2 clk_1 clk_2 5u "second clock tap, 0.8 ns"
delay_stage CD3 clk_2 clk_3 12u "window delay, 2 ns"
delay_stage CD4 clk_3 clk_4 5u "window end near 3.1 ns, after the slowest comparator recovery"
inverter CDI clk_4 clk_late_b

# clear pulse between the two first taps
# It starts after the flag latch has closed and ends before the comparator can release OFF.
nor2 CLRG clk_1 clk_2 clear
inverter CLRI clear clear_b

# set window, open from the clock edge to the last tap
# The latch is set only once OFF has fallen inside the window. An OFF that is still high when the
# window closes skips the cycle, and the high side gets no pulse at all.
nand4 SETG CLK clk_late_b off_b RUN set_b
inverter SETI set_b set 1u 2.5u "set into latch and ZCD clear"

# PWM latch, set-dominant
nor2 RSTG OFF run_b reset_b
aoi21 PWM reset_b pwm set pwm_b
inverter PWMI pwm_b pwm 1u 2.5u "latch output"

# pulse record, cleared at each clock edge and set by any high-side request
aoi21 FIRE fired clear_b pwm fired_b
inverter FIREI fired_b fired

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

# ZCD latch, set by TRIP while the low side is on, cleared by the next set
nand3 ZSG TRIP LS_ON force_b zcd_set_b
inverter ZSI zcd_set_b zcd_set
nor2 ZQ set zcd_b zcd
nor2 ZQB zcd_set zcd zcd_b

# idle-time filters on the ZCD latch output, one-sided so they clear with the latch
slow_fall_stage ZD1 zcd zcd_1 2.5u "short idle filter, first half"
slow_rise_stage ZD2 zcd_1 zcd_short 2.5u "short idle filter, second half"
slow_fall_stage ZD3 zcd_short zcd_long_b 12u "long idle filter for four segments"

# idle long enough for the present width
nand2 WLG WIDE zcd_long_b long_ok
nand3 ZOK zcd zcd_short long_ok zcd_ok_b

# DCM flag latch, open while CLK is low and holding through the high half
# The flag is set by an idle ZCD latch, by a cycle without a high-side pulse or by RUN low.
nand3 DFD RUN fired zcd_ok_b flag_d
clocked_inverter DFI flag_d flag_b clk_b CLK "flag latch input, open while CLK is low"
inverter DFO flag_b DCM_FLAG 1u 2.5u "flag output and keeper"
clocked_inverter DFK DCM_FLAG flag_b CLK clk_b "flag keeper, holds while CLK is high"

# wire loads
wire CLK 5f
wire OFF 5f
wire TRIP 5f
wire RUN 5f
wire WIDE 5f
wire HS_ON 40f
wire LS_ON 40f
wire DCM_FLAG 5f
wire set 3f
wire pwm 3f
wire hs_late 3f
wire ls_late 3f
wire zcd 2f
