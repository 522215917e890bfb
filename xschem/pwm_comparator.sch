v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pwm_comparator} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_AVDD lab=AVDD}
C {iopin.sym} 120 -60 0 0 {name=p_AGND lab=AGND}
C {iopin.sym} 240 -60 0 0 {name=p_RAMP lab=RAMP}
C {iopin.sym} 360 -60 0 0 {name=p_VC lab=VC}
C {iopin.sym} 480 -60 0 0 {name=p_IB lab=IB}
C {iopin.sym} 600 -60 0 0 {name=p_OFF lab=OFF}
C {iopin.sym} 720 -60 0 0 {name=p_VALLEY lab=VALLEY}
C {iopin.sym} 840 -60 0 0 {name=p_SKIP lab=SKIP}
C {lab_pin.sym} 120 1110 0 1 {name=l_MST_D sig_type=std_logic lab=stail}
C {lab_pin.sym} 80 1080 0 0 {name=l_MST_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 1050 0 1 {name=l_MST_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 1080 0 1 {name=l_MST_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1080 0 0 {name=MST w=2u l=1u ng=1 m=1 model=sg13_hv_pmos}
T {skip tail, 5 uA} 160 1120 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1110 0 1 {name=l_MSA_D sig_type=std_logic lab=sa}
C {lab_pin.sym} 500 1080 0 0 {name=l_MSA_G sig_type=std_logic lab=VC}
C {lab_pin.sym} 540 1050 0 1 {name=l_MSA_S sig_type=std_logic lab=stail}
C {lab_pin.sym} 540 1080 0 1 {name=l_MSA_B sig_type=std_logic lab=stail}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1080 0 0 {name=MSA w=4u l=1u ng=1 m=1 model=sg13_hv_pmos}
T {skip pair, weak inversion, long for offset} 580 1120 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1110 0 1 {name=l_MSB_D sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 1080 0 0 {name=l_MSB_G sig_type=std_logic lab=VALLEY}
C {lab_pin.sym} 960 1050 0 1 {name=l_MSB_S sig_type=std_logic lab=stail}
C {lab_pin.sym} 960 1080 0 1 {name=l_MSB_B sig_type=std_logic lab=stail}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1080 0 0 {name=MSB w=4u l=1u ng=1 m=1 model=sg13_hv_pmos}
T {skip pair, weak inversion, long for offset} 1000 1120 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1050 0 1 {name=l_MSC_D sig_type=std_logic lab=sa}
C {lab_pin.sym} 1340 1080 0 0 {name=l_MSC_G sig_type=std_logic lab=sa}
C {lab_pin.sym} 1380 1110 0 1 {name=l_MSC_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 1080 0 1 {name=l_MSC_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1080 0 0 {name=MSC w=1u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {skip mirror load} 1420 1120 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1210 0 1 {name=l_MSD_D sig_type=std_logic lab=sb}
C {lab_pin.sym} 80 1240 0 0 {name=l_MSD_G sig_type=std_logic lab=sa}
C {lab_pin.sym} 120 1270 0 1 {name=l_MSD_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 1240 0 1 {name=l_MSD_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1240 0 0 {name=MSD w=1u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {skip mirror load} 160 1280 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1210 0 1 {name=l_MSON_D sig_type=std_logic lab=SKIP}
C {lab_pin.sym} 500 1240 0 0 {name=l_MSON_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 540 1270 0 1 {name=l_MSON_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 1240 0 1 {name=l_MSON_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1240 0 0 {name=MSON w=1u l=1u ng=1 m=1 model=sg13_hv_nmos}
T {SKIP high while VC is under VALLEY} 580 1280 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1270 0 1 {name=l_MSOP_D sig_type=std_logic lab=SKIP}
C {lab_pin.sym} 920 1240 0 0 {name=l_MSOP_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 960 1210 0 1 {name=l_MSOP_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 1240 0 1 {name=l_MSOP_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1240 0 0 {name=MSOP w=2u l=1u ng=1 m=1 model=sg13_hv_pmos}
T {5 uA pull-up, slow is fine: VC moves slowly} 1000 1280 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 1210 0 1 {name=l_Cwire_SKIP_p sig_type=std_logic lab=SKIP}
C {lab_pin.sym} 1360 1270 0 1 {name=l_Cwire_SKIP_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 1240 0 0 {name=Cwire_SKIP value=5f m=1}
T {estimated wire load} 1420 1280 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 130 0 1 {name=l_MB_D sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 100 0 0 {name=l_MB_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 70 0 1 {name=l_MB_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 100 0 1 {name=l_MB_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MB w=4u l=1u ng=1 m=1 model=sg13_hv_pmos}
T {takes the 10 uA of IB} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 130 0 1 {name=l_MT_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 100 0 0 {name=l_MT_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 540 70 0 1 {name=l_MT_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 100 0 1 {name=l_MT_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=MT w=40u l=1u ng=4 m=1 model=sg13_hv_pmos}
T {10x mirror, 100 uA tail} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 130 0 1 {name=l_MKL_D sig_type=std_logic lab=left}
C {lab_pin.sym} 920 100 0 0 {name=l_MKL_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 960 70 0 1 {name=l_MKL_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 100 0 1 {name=l_MKL_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 100 0 0 {name=MKL w=4u l=1u ng=1 m=1 model=sg13_hv_pmos}
T {10 uA keeps the VC side diode on} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 130 0 1 {name=l_MKR_D sig_type=std_logic lab=right}
C {lab_pin.sym} 1340 100 0 0 {name=l_MKR_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 1380 70 0 1 {name=l_MKR_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 100 0 1 {name=l_MKR_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=MKR w=4u l=1u ng=1 m=1 model=sg13_hv_pmos}
T {10 uA keeps the RAMP side diode on} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 290 0 1 {name=l_M1_D sig_type=std_logic lab=left}
C {lab_pin.sym} 80 260 0 0 {name=l_M1_G sig_type=std_logic lab=VC}
C {lab_pin.sym} 120 230 0 1 {name=l_M1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 260 0 1 {name=l_M1_B sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 260 0 0 {name=M1 w=20u l=0.4u ng=2 m=1 model=sg13_hv_pmos}
T {gm near 1 mS at 50 uA, small gate against kickback into VC} 160 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 290 0 1 {name=l_M2_D sig_type=std_logic lab=right}
C {lab_pin.sym} 500 260 0 0 {name=l_M2_G sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 540 230 0 1 {name=l_M2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 260 0 1 {name=l_M2_B sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=M2 w=20u l=0.4u ng=2 m=1 model=sg13_hv_pmos}
T {matched to M1} 580 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 230 0 1 {name=l_M3_D sig_type=std_logic lab=left}
C {lab_pin.sym} 920 260 0 0 {name=l_M3_G sig_type=std_logic lab=left}
C {lab_pin.sym} 960 290 0 1 {name=l_M3_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 260 0 1 {name=l_M3_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 260 0 0 {name=M3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {diode load of the VC side} 1000 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 230 0 1 {name=l_M4_D sig_type=std_logic lab=right}
C {lab_pin.sym} 1340 260 0 0 {name=l_M4_G sig_type=std_logic lab=right}
C {lab_pin.sym} 1380 290 0 1 {name=l_M4_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 260 0 1 {name=l_M4_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 260 0 0 {name=M4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {diode load of the RAMP side} 1420 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 390 0 1 {name=l_M5_D sig_type=std_logic lab=up}
C {lab_pin.sym} 80 420 0 0 {name=l_M5_G sig_type=std_logic lab=left}
C {lab_pin.sym} 120 450 0 1 {name=l_M5_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 420 0 1 {name=l_M5_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 420 0 0 {name=M5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {copies the VC side current} 160 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 450 0 1 {name=l_M6_D sig_type=std_logic lab=up}
C {lab_pin.sym} 500 420 0 0 {name=l_M6_G sig_type=std_logic lab=up}
C {lab_pin.sym} 540 390 0 1 {name=l_M6_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 420 0 1 {name=l_M6_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 420 0 0 {name=M6 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {PMOS mirror diode} 580 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 450 0 1 {name=l_M7_D sig_type=std_logic lab=out}
C {lab_pin.sym} 920 420 0 0 {name=l_M7_G sig_type=std_logic lab=up}
C {lab_pin.sym} 960 390 0 1 {name=l_M7_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 420 0 1 {name=l_M7_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 420 0 0 {name=M7 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {pull-up, twice the VC side current} 1000 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 390 0 1 {name=l_M8_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1340 420 0 0 {name=l_M8_G sig_type=std_logic lab=right}
C {lab_pin.sym} 1380 450 0 1 {name=l_M8_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 420 0 1 {name=l_M8_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 420 0 0 {name=M8 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {pull-down, twice the RAMP side current} 1420 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 550 0 1 {name=l_MI1N_D sig_type=std_logic lab=out_b}
C {lab_pin.sym} 80 580 0 0 {name=l_MI1N_G sig_type=std_logic lab=out}
C {lab_pin.sym} 120 610 0 1 {name=l_MI1N_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 580 0 1 {name=l_MI1N_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 580 0 0 {name=MI1N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {small gate, trips near 1.1 V where the output sits at balance} 160 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 610 0 1 {name=l_MI1P_D sig_type=std_logic lab=out_b}
C {lab_pin.sym} 500 580 0 0 {name=l_MI1P_G sig_type=std_logic lab=out}
C {lab_pin.sym} 540 550 0 1 {name=l_MI1P_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 580 0 1 {name=l_MI1P_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 580 0 0 {name=MI1P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {small gate, trips near 1.1 V where the output sits at balance} 580 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 550 0 1 {name=l_MI2N_D sig_type=std_logic lab=OFF}
C {lab_pin.sym} 920 580 0 0 {name=l_MI2N_G sig_type=std_logic lab=out_b}
C {lab_pin.sym} 960 610 0 1 {name=l_MI2N_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 580 0 1 {name=l_MI2N_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 580 0 0 {name=MI2N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {drives the PWM latch reset} 1000 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 610 0 1 {name=l_MI2P_D sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1340 580 0 0 {name=l_MI2P_G sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1380 550 0 1 {name=l_MI2P_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 580 0 1 {name=l_MI2P_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 580 0 0 {name=MI2P w=5u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {drives the PWM latch reset} 1420 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 710 0 1 {name=l_Cwire_tail_p sig_type=std_logic lab=tail}
C {lab_pin.sym} 100 770 0 1 {name=l_Cwire_tail_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 740 0 0 {name=Cwire_tail value=10f m=1}
T {estimated wire load} 160 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 710 0 1 {name=l_Cwire_left_p sig_type=std_logic lab=left}
C {lab_pin.sym} 520 770 0 1 {name=l_Cwire_left_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 740 0 0 {name=Cwire_left value=5f m=1}
T {estimated wire load} 580 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 710 0 1 {name=l_Cwire_right_p sig_type=std_logic lab=right}
C {lab_pin.sym} 940 770 0 1 {name=l_Cwire_right_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 940 740 0 0 {name=Cwire_right value=5f m=1}
T {estimated wire load} 1000 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 710 0 1 {name=l_Cwire_up_p sig_type=std_logic lab=up}
C {lab_pin.sym} 1360 770 0 1 {name=l_Cwire_up_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 740 0 0 {name=Cwire_up value=5f m=1}
T {estimated wire load} 1420 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 870 0 1 {name=l_Cwire_out_p sig_type=std_logic lab=out}
C {lab_pin.sym} 100 930 0 1 {name=l_Cwire_out_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 900 0 0 {name=Cwire_out value=5f m=1}
T {estimated wire load} 160 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 870 0 1 {name=l_Cwire_out_b_p sig_type=std_logic lab=out_b}
C {lab_pin.sym} 520 930 0 1 {name=l_Cwire_out_b_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 900 0 0 {name=Cwire_out_b value=3f m=1}
T {estimated wire load} 580 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 870 0 1 {name=l_Cwire_OFF_p sig_type=std_logic lab=OFF}
C {lab_pin.sym} 940 930 0 1 {name=l_Cwire_OFF_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 940 900 0 0 {name=Cwire_OFF value=5f m=1}
T {estimated wire load} 1000 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 870 0 1 {name=l_Cwire_IB_p sig_type=std_logic lab=IB}
C {lab_pin.sym} 1360 930 0 1 {name=l_Cwire_IB_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 900 0 0 {name=Cwire_IB value=5f m=1}
T {estimated wire load} 1420 940 0 0 0.2 0.2 {layer=8}
