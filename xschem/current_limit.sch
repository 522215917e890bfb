v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current_limit} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_AVDD lab=AVDD}
C {iopin.sym} 120 -60 0 0 {name=p_AGND lab=AGND}
C {iopin.sym} 240 -60 0 0 {name=p_PVIN lab=PVIN}
C {iopin.sym} 360 -60 0 0 {name=p_PGND lab=PGND}
C {iopin.sym} 480 -60 0 0 {name=p_LX lab=LX}
C {iopin.sym} 600 -60 0 0 {name=p_HS_ON lab=HS_ON}
C {iopin.sym} 720 -60 0 0 {name=p_WIDE4 lab=WIDE4}
C {iopin.sym} 840 -60 0 0 {name=p_IB lab=IB}
C {iopin.sym} 960 -60 0 0 {name=p_ILIM lab=ILIM}
C {lab_pin.sym} 120 130 0 1 {name=l_MFEED_D sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 100 0 0 {name=l_MFEED_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 70 0 1 {name=l_MFEED_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 100 0 1 {name=l_MFEED_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MFEED w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {10 uA, a copy of the ZCD's bias line: IB is the gate of its diode} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 70 0 1 {name=l_MNB_D sig_type=std_logic lab=nb}
C {lab_pin.sym} 500 100 0 0 {name=l_MNB_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 130 0 1 {name=l_MNB_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 100 0 1 {name=l_MNB_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=MNB w=2.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos}
T {sink diode} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 130 0 1 {name=l_MR1_D sig_type=std_logic lab=r1}
C {lab_pin.sym} 920 100 0 0 {name=l_MR1_G sig_type=std_logic lab=PGND}
C {lab_pin.sym} 960 70 0 1 {name=l_MR1_S sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 960 100 0 1 {name=l_MR1_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 100 0 0 {name=MR1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {replica of the high side, gate on PGND as the driver holds it; four in series are 1/3920 of a segment and track it within 2% over the corners} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 130 0 1 {name=l_MR2_D sig_type=std_logic lab=r2}
C {lab_pin.sym} 1340 100 0 0 {name=l_MR2_G sig_type=std_logic lab=PGND}
C {lab_pin.sym} 1380 70 0 1 {name=l_MR2_S sig_type=std_logic lab=r1}
C {lab_pin.sym} 1380 100 0 1 {name=l_MR2_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=MR2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {replica} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 290 0 1 {name=l_MR3_D sig_type=std_logic lab=r3}
C {lab_pin.sym} 80 260 0 0 {name=l_MR3_G sig_type=std_logic lab=PGND}
C {lab_pin.sym} 120 230 0 1 {name=l_MR3_S sig_type=std_logic lab=r2}
C {lab_pin.sym} 120 260 0 1 {name=l_MR3_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 260 0 0 {name=MR3 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {replica} 160 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 290 0 1 {name=l_MR4_D sig_type=std_logic lab=rep}
C {lab_pin.sym} 500 260 0 0 {name=l_MR4_G sig_type=std_logic lab=PGND}
C {lab_pin.sym} 540 230 0 1 {name=l_MR4_S sig_type=std_logic lab=r3}
C {lab_pin.sym} 540 260 0 1 {name=l_MR4_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=MR4 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {replica} 580 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 290 0 1 {name=l_MRSW_D sig_type=std_logic lab=rep_s}
C {lab_pin.sym} 920 260 0 0 {name=l_MRSW_G sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 230 0 1 {name=l_MRSW_S sig_type=std_logic lab=rep}
C {lab_pin.sym} 960 260 0 1 {name=l_MRSW_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 260 0 0 {name=MRSW w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {matches the drop of the sampling switch} 1000 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 290 0 1 {name=l_MD_D sig_type=std_logic lab=vg}
C {lab_pin.sym} 1340 260 0 0 {name=l_MD_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 1380 230 0 1 {name=l_MD_S sig_type=std_logic lab=rep_s}
C {lab_pin.sym} 1380 260 0 1 {name=l_MD_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 260 0 0 {name=MD w=4u l=0.8u ng=1 m=1 model=sg13_hv_pmos}
T {common-gate diode, carries the replica current} 1420 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 450 0 1 {name=l_MS_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 80 420 0 0 {name=l_MS_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 120 390 0 1 {name=l_MS_S sig_type=std_logic lab=sense}
C {lab_pin.sym} 120 420 0 1 {name=l_MS_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 420 0 0 {name=MS w=4u l=0.8u ng=1 m=1 model=sg13_hv_pmos}
T {sensing device, matches MD; narrow, so its drop under the sink current shows starvation early} 160 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 390 0 1 {name=l_MKD_D sig_type=std_logic lab=vg}
C {lab_pin.sym} 500 420 0 0 {name=l_MKD_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 450 0 1 {name=l_MKD_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 420 0 1 {name=l_MKD_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=MKD w=5.8u l=0.5u ng=1 m=1 model=sg13_hv_nmos}
T {23 uA through the replica: 300 mA with four segments, the trip centred over the corners} 580 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 390 0 1 {name=l_MKD2_D sig_type=std_logic lab=vg}
C {lab_pin.sym} 920 420 0 0 {name=l_MKD2_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 960 450 0 1 {name=l_MKD2_S sig_type=std_logic lab=kd2}
C {lab_pin.sym} 960 420 0 1 {name=l_MKD2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 420 0 0 {name=MKD2 w=5.8u l=0.5u ng=1 m=1 model=sg13_hv_nmos}
T {second unit below four segments: 150 mA a segment} 1000 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 390 0 1 {name=l_MWD_D sig_type=std_logic lab=kd2}
C {lab_pin.sym} 1340 420 0 0 {name=l_MWD_G sig_type=std_logic lab=wide4_n}
C {lab_pin.sym} 1380 450 0 1 {name=l_MWD_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 420 0 1 {name=l_MWD_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 420 0 0 {name=MWD w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {width switch} 1420 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 550 0 1 {name=l_MKS_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 80 580 0 0 {name=l_MKS_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 120 610 0 1 {name=l_MKS_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 580 0 1 {name=l_MKS_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 580 0 0 {name=MKS w=5.8u l=0.5u ng=1 m=1 model=sg13_hv_nmos}
T {matches MKD} 160 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 550 0 1 {name=l_MKS2_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 500 580 0 0 {name=l_MKS2_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 610 0 1 {name=l_MKS2_S sig_type=std_logic lab=ks2}
C {lab_pin.sym} 540 580 0 1 {name=l_MKS2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 580 0 0 {name=MKS2 w=5.8u l=0.5u ng=1 m=1 model=sg13_hv_nmos}
T {matches MKD2} 580 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 550 0 1 {name=l_MWS_D sig_type=std_logic lab=ks2}
C {lab_pin.sym} 920 580 0 0 {name=l_MWS_G sig_type=std_logic lab=wide4_n}
C {lab_pin.sym} 960 610 0 1 {name=l_MWS_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 580 0 1 {name=l_MWS_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 580 0 0 {name=MWS w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {width switch} 1000 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 550 0 1 {name=l_MW4N_D sig_type=std_logic lab=wide4_n}
C {lab_pin.sym} 1340 580 0 0 {name=l_MW4N_G sig_type=std_logic lab=WIDE4}
C {lab_pin.sym} 1380 610 0 1 {name=l_MW4N_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 580 0 1 {name=l_MW4N_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 580 0 0 {name=MW4N w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {static, small} 1420 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 770 0 1 {name=l_MW4P_D sig_type=std_logic lab=wide4_n}
C {lab_pin.sym} 80 740 0 0 {name=l_MW4P_G sig_type=std_logic lab=WIDE4}
C {lab_pin.sym} 120 710 0 1 {name=l_MW4P_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 740 0 1 {name=l_MW4P_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 740 0 0 {name=MW4P w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {static, small} 160 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 770 0 1 {name=l_MSAMPLE_D sig_type=std_logic lab=sense}
C {lab_pin.sym} 500 740 0 0 {name=l_MSAMPLE_G sig_type=std_logic lab=hs_late_b}
C {lab_pin.sym} 540 710 0 1 {name=l_MSAMPLE_S sig_type=std_logic lab=LX}
C {lab_pin.sym} 540 740 0 1 {name=l_MSAMPLE_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 740 0 0 {name=MSAMPLE w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {samples LX once the blanking time is over} 580 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 770 0 1 {name=l_MCLAMP_D sig_type=std_logic lab=sense}
C {lab_pin.sym} 920 740 0 0 {name=l_MCLAMP_G sig_type=std_logic lab=hs_late}
C {lab_pin.sym} 960 710 0 1 {name=l_MCLAMP_S sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 960 740 0 1 {name=l_MCLAMP_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 740 0 0 {name=MCLAMP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {holds sense at PVIN, the untripped side, outside the sampling time} 1000 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 710 0 1 {name=l_MBN_D sig_type=std_logic lab=hs_late_b}
C {lab_pin.sym} 1340 740 0 0 {name=l_MBN_G sig_type=std_logic lab=HS_ON}
C {lab_pin.sym} 1380 770 0 1 {name=l_MBN_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 740 0 1 {name=l_MBN_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 740 0 0 {name=MBN w=0.6u l=1u ng=1 m=1 model=sg13_hv_nmos}
T {weak stage of the blanking delay, about 1.3 ns at HS turn-on} 1420 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 930 0 1 {name=l_MBP_D sig_type=std_logic lab=hs_late_b}
C {lab_pin.sym} 80 900 0 0 {name=l_MBP_G sig_type=std_logic lab=HS_ON}
C {lab_pin.sym} 120 870 0 1 {name=l_MBP_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 900 0 1 {name=l_MBP_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 900 0 0 {name=MBP w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {strong, so sampling stops at once at HS turn-off} 160 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 870 0 1 {name=l_CB_c0 sig_type=std_logic lab=hs_late_b}
C {lab_pin.sym} 520 930 0 1 {name=l_CB_c1 sig_type=std_logic lab=AGND}
C {sg13g2_pr/cap_cmim.sym} 520 900 0 0 {name=CB w=8u l=8u m=1 model=cap_cmim}
T {about 95 fF blanking delay} 580 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 870 0 1 {name=l_MHN_D sig_type=std_logic lab=hs_late}
C {lab_pin.sym} 920 900 0 0 {name=l_MHN_G sig_type=std_logic lab=hs_late_b}
C {lab_pin.sym} 960 930 0 1 {name=l_MHN_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 900 0 1 {name=l_MHN_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 900 0 0 {name=MHN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {restores the edge} 1000 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 930 0 1 {name=l_MHP_D sig_type=std_logic lab=hs_late}
C {lab_pin.sym} 1340 900 0 0 {name=l_MHP_G sig_type=std_logic lab=hs_late_b}
C {lab_pin.sym} 1380 870 0 1 {name=l_MHP_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 900 0 1 {name=l_MHP_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 900 0 0 {name=MHP w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {restores the edge} 1420 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1090 0 1 {name=l_MTP_D sig_type=std_logic lab=trip}
C {lab_pin.sym} 80 1060 0 0 {name=l_MTP_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 120 1030 0 1 {name=l_MTP_S sig_type=std_logic lab=sense}
C {lab_pin.sym} 120 1060 0 1 {name=l_MTP_B sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1060 0 0 {name=MTP w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {trips once d1 is a threshold under sense, at any level of sense; its current pulls sense down, which speeds the trip} 160 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1030 0 1 {name=l_MTN_D sig_type=std_logic lab=trip}
C {lab_pin.sym} 500 1060 0 0 {name=l_MTN_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 1090 0 1 {name=l_MTN_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 1060 0 1 {name=l_MTN_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1060 0 0 {name=MTN w=1.3u l=0.5u ng=1 m=1 model=sg13_hv_nmos}
T {5 uA pull-down of trip} 580 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1090 0 1 {name=l_MUP_D sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 920 1060 0 0 {name=l_MUP_G sig_type=std_logic lab=trip}
C {lab_pin.sym} 960 1030 0 1 {name=l_MUP_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 1060 0 1 {name=l_MUP_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1060 0 0 {name=MUP w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {gain stage} 1000 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1030 0 1 {name=l_MUN_D sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 1340 1060 0 0 {name=l_MUN_G sig_type=std_logic lab=trip}
C {lab_pin.sym} 1380 1090 0 1 {name=l_MUN_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 1060 0 1 {name=l_MUN_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1060 0 0 {name=MUN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {gain stage} 1420 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1190 0 1 {name=l_MNRA_D sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 80 1220 0 0 {name=l_MNRA_G sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 120 1250 0 1 {name=l_MNRA_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 1220 0 1 {name=l_MNRA_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1220 0 0 {name=MNRA w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {output NOR: trip and blanking over} 160 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1190 0 1 {name=l_MNRB_D sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 500 1220 0 0 {name=l_MNRB_G sig_type=std_logic lab=hs_late_b}
C {lab_pin.sym} 540 1250 0 1 {name=l_MNRB_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 1220 0 1 {name=l_MNRB_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1220 0 0 {name=MNRB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {output NOR} 580 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1250 0 1 {name=l_MPRA_D sig_type=std_logic lab=nor_x}
C {lab_pin.sym} 920 1220 0 0 {name=l_MPRA_G sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 960 1190 0 1 {name=l_MPRA_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 1220 0 1 {name=l_MPRA_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1220 0 0 {name=MPRA w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {drives ILIM of gate_timing} 1000 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1250 0 1 {name=l_MPRB_D sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 1340 1220 0 0 {name=l_MPRB_G sig_type=std_logic lab=hs_late_b}
C {lab_pin.sym} 1380 1190 0 1 {name=l_MPRB_S sig_type=std_logic lab=nor_x}
C {lab_pin.sym} 1380 1220 0 1 {name=l_MPRB_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1220 0 0 {name=MPRB w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {drives ILIM of gate_timing} 1420 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 1350 0 1 {name=l_Cwire_sense_p sig_type=std_logic lab=sense}
C {lab_pin.sym} 100 1410 0 1 {name=l_Cwire_sense_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 1380 0 0 {name=Cwire_sense value=10f m=1}
T {estimated wire load} 160 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 1350 0 1 {name=l_Cwire_d1_p sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 1410 0 1 {name=l_Cwire_d1_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 1380 0 0 {name=Cwire_d1 value=5f m=1}
T {estimated wire load} 580 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 1350 0 1 {name=l_Cwire_ILIM_p sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 940 1410 0 1 {name=l_Cwire_ILIM_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 940 1380 0 0 {name=Cwire_ILIM value=5f m=1}
T {estimated wire load} 1000 1420 0 0 0.2 0.2 {layer=8}
