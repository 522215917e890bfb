v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_detector} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_AVDD lab=AVDD}
C {iopin.sym} 120 -60 0 0 {name=p_AGND lab=AGND}
C {iopin.sym} 240 -60 0 0 {name=p_VC lab=VC}
C {iopin.sym} 360 -60 0 0 {name=p_VALLEY lab=VALLEY}
C {iopin.sym} 480 -60 0 0 {name=p_IB lab=IB}
C {iopin.sym} 600 -60 0 0 {name=p_HIGH lab=HIGH}
C {lab_pin.sym} 120 130 0 1 {name=l_MB_D sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 100 0 0 {name=l_MB_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 70 0 1 {name=l_MB_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 100 0 1 {name=l_MB_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MB w=4u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {takes the 10 uA of IB} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 130 0 1 {name=l_MSA_D sig_type=std_logic lab=shift_vc}
C {lab_pin.sym} 500 100 0 0 {name=l_MSA_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 540 70 0 1 {name=l_MSA_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 100 0 1 {name=l_MSA_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=MSA w=4u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {10 uA into the VC follower} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 130 0 1 {name=l_MSB_D sig_type=std_logic lab=shift_valley}
C {lab_pin.sym} 920 100 0 0 {name=l_MSB_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 960 70 0 1 {name=l_MSB_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 100 0 1 {name=l_MSB_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 100 0 0 {name=MSB w=4u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {10 uA into the VALLEY follower} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 130 0 1 {name=l_MSH_D sig_type=std_logic lab=hyst}
C {lab_pin.sym} 1340 100 0 0 {name=l_MSH_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 1380 70 0 1 {name=l_MSH_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 100 0 1 {name=l_MSH_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=MSH w=1u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {2.5 uA of hysteresis current} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 290 0 1 {name=l_MSW_D sig_type=std_logic lab=shift_valley}
C {lab_pin.sym} 80 260 0 0 {name=l_MSW_G sig_type=std_logic lab=HIGH}
C {lab_pin.sym} 120 230 0 1 {name=l_MSW_S sig_type=std_logic lab=hyst}
C {lab_pin.sym} 120 260 0 1 {name=l_MSW_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 260 0 0 {name=MSW w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {adds the hysteresis current while HIGH is low, raising the rising threshold} 160 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 230 0 1 {name=l_MTL_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 260 0 0 {name=l_MTL_G sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 540 290 0 1 {name=l_MTL_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 260 0 1 {name=l_MTL_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=MTL w=2u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {10 uA comparator tail} 580 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 230 0 1 {name=l_MBN_D sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 920 260 0 0 {name=l_MBN_G sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 960 290 0 1 {name=l_MBN_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 260 0 1 {name=l_MBN_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 260 0 0 {name=MBN w=2u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {diode for the tail} 1000 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 290 0 1 {name=l_MBP_D sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1340 260 0 0 {name=l_MBP_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 1380 230 0 1 {name=l_MBP_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 260 0 1 {name=l_MBP_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 260 0 0 {name=MBP w=4u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {10 uA into the tail diode} 1420 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 450 0 1 {name=l_MFA_D sig_type=std_logic lab=AGND}
C {lab_pin.sym} 80 420 0 0 {name=l_MFA_G sig_type=std_logic lab=VC}
C {lab_pin.sym} 120 390 0 1 {name=l_MFA_S sig_type=std_logic lab=shift_vc}
C {lab_pin.sym} 120 420 0 1 {name=l_MFA_B sig_type=std_logic lab=shift_vc}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 420 0 0 {name=MFA w=24u l=0.4u ng=2 m=1 model=sg13_hv_pmos}
T {wide follower, small overdrive} 160 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 450 0 1 {name=l_MFB_D sig_type=std_logic lab=AGND}
C {lab_pin.sym} 500 420 0 0 {name=l_MFB_G sig_type=std_logic lab=VALLEY}
C {lab_pin.sym} 540 390 0 1 {name=l_MFB_S sig_type=std_logic lab=shift_valley}
C {lab_pin.sym} 540 420 0 1 {name=l_MFB_B sig_type=std_logic lab=shift_valley}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 420 0 0 {name=MFB w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {narrow follower, 0.3 V more VSG} 580 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 390 0 1 {name=l_M1_D sig_type=std_logic lab=left}
C {lab_pin.sym} 920 420 0 0 {name=l_M1_G sig_type=std_logic lab=shift_vc}
C {lab_pin.sym} 960 450 0 1 {name=l_M1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 960 420 0 1 {name=l_M1_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 420 0 0 {name=M1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {input on shifted VC} 1000 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 390 0 1 {name=l_M2_D sig_type=std_logic lab=right}
C {lab_pin.sym} 1340 420 0 0 {name=l_M2_G sig_type=std_logic lab=shift_valley}
C {lab_pin.sym} 1380 450 0 1 {name=l_M2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 420 0 1 {name=l_M2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 420 0 0 {name=M2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {input on shifted VALLEY} 1420 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 610 0 1 {name=l_M3_D sig_type=std_logic lab=left}
C {lab_pin.sym} 80 580 0 0 {name=l_M3_G sig_type=std_logic lab=left}
C {lab_pin.sym} 120 550 0 1 {name=l_M3_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 580 0 1 {name=l_M3_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 580 0 0 {name=M3 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {diode load} 160 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 610 0 1 {name=l_M4_D sig_type=std_logic lab=right}
C {lab_pin.sym} 500 580 0 0 {name=l_M4_G sig_type=std_logic lab=left}
C {lab_pin.sym} 540 550 0 1 {name=l_M4_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 580 0 1 {name=l_M4_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 580 0 0 {name=M4 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {mirror, right rises when VC is above the threshold} 580 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 550 0 1 {name=l_MI1N_D sig_type=std_logic lab=high_b}
C {lab_pin.sym} 920 580 0 0 {name=l_MI1N_G sig_type=std_logic lab=right}
C {lab_pin.sym} 960 610 0 1 {name=l_MI1N_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 580 0 1 {name=l_MI1N_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 580 0 0 {name=MI1N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {low trip point for the mirror swing} 1000 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 610 0 1 {name=l_MI1P_D sig_type=std_logic lab=high_b}
C {lab_pin.sym} 1340 580 0 0 {name=l_MI1P_G sig_type=std_logic lab=right}
C {lab_pin.sym} 1380 550 0 1 {name=l_MI1P_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 580 0 1 {name=l_MI1P_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 580 0 0 {name=MI1P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {low trip point for the mirror swing} 1420 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 710 0 1 {name=l_MI2N_D sig_type=std_logic lab=HIGH}
C {lab_pin.sym} 80 740 0 0 {name=l_MI2N_G sig_type=std_logic lab=high_b}
C {lab_pin.sym} 120 770 0 1 {name=l_MI2N_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 740 0 1 {name=l_MI2N_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 740 0 0 {name=MI2N w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {drives level_down} 160 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 770 0 1 {name=l_MI2P_D sig_type=std_logic lab=HIGH}
C {lab_pin.sym} 500 740 0 0 {name=l_MI2P_G sig_type=std_logic lab=high_b}
C {lab_pin.sym} 540 710 0 1 {name=l_MI2P_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 740 0 1 {name=l_MI2P_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 740 0 0 {name=MI2P w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {drives level_down} 580 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 710 0 1 {name=l_Cwire_shift_vc_p sig_type=std_logic lab=shift_vc}
C {lab_pin.sym} 940 770 0 1 {name=l_Cwire_shift_vc_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 940 740 0 0 {name=Cwire_shift_vc value=3f m=1}
T {estimated wire load} 1000 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 710 0 1 {name=l_Cwire_shift_valley_p sig_type=std_logic lab=shift_valley}
C {lab_pin.sym} 1360 770 0 1 {name=l_Cwire_shift_valley_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 740 0 0 {name=Cwire_shift_valley value=3f m=1}
T {estimated wire load} 1420 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 870 0 1 {name=l_Cwire_right_p sig_type=std_logic lab=right}
C {lab_pin.sym} 100 930 0 1 {name=l_Cwire_right_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 900 0 0 {name=Cwire_right value=3f m=1}
T {estimated wire load} 160 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 870 0 1 {name=l_Cwire_HIGH_p sig_type=std_logic lab=HIGH}
C {lab_pin.sym} 520 930 0 1 {name=l_Cwire_HIGH_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 900 0 0 {name=Cwire_HIGH value=5f m=1}
T {estimated wire load} 580 940 0 0 0.2 0.2 {layer=8}
