v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error_amp} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_AVDD lab=AVDD}
C {iopin.sym} 120 -60 0 0 {name=p_AGND lab=AGND}
C {iopin.sym} 240 -60 0 0 {name=p_VREF lab=VREF}
C {iopin.sym} 360 -60 0 0 {name=p_SS lab=SS}
C {iopin.sym} 480 -60 0 0 {name=p_FB lab=FB}
C {iopin.sym} 600 -60 0 0 {name=p_VC lab=VC}
C {iopin.sym} 720 -60 0 0 {name=p_VALLEY lab=VALLEY}
C {iopin.sym} 1080 -60 0 0 {name=p_TOP lab=TOP}
C {iopin.sym} 840 -60 0 0 {name=p_RUN lab=RUN}
C {iopin.sym} 960 -60 0 0 {name=p_IB lab=IB}
C {lab_pin.sym} 120 130 0 1 {name=l_MB0_D sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 100 0 0 {name=l_MB0_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 70 0 1 {name=l_MB0_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 100 0 1 {name=l_MB0_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MB0 w=10u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {10 uA reference diode, 0.3 V overdrive} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 130 0 1 {name=l_MB1_D sig_type=std_logic lab=NB}
C {lab_pin.sym} 500 100 0 0 {name=l_MB1_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 540 70 0 1 {name=l_MB1_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 100 0 1 {name=l_MB1_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=MB1 w=10u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {10 uA into the sink reference} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 70 0 1 {name=l_MNB_D sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 100 0 0 {name=l_MNB_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 130 0 1 {name=l_MNB_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 100 0 1 {name=l_MNB_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 100 0 0 {name=MNB w=8u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {sink reference, 1/13 of MN1} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 130 0 1 {name=l_MB2_D sig_type=std_logic lab=NC}
C {lab_pin.sym} 1340 100 0 0 {name=l_MB2_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 1380 70 0 1 {name=l_MB2_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 100 0 1 {name=l_MB2_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=MB2 w=5u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {5 uA into the cascode reference} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 230 0 1 {name=l_MNC_D sig_type=std_logic lab=NC}
C {lab_pin.sym} 80 260 0 0 {name=l_MNC_G sig_type=std_logic lab=NC}
C {lab_pin.sym} 120 290 0 1 {name=l_MNC_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 260 0 1 {name=l_MNC_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 260 0 0 {name=MNC w=1u l=4u ng=1 m=1 model=sg13_hv_nmos}
T {sets NC near 1.15 V, folding nodes near 0.3 V} 160 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 290 0 1 {name=l_MB3_D sig_type=std_logic lab=NCO}
C {lab_pin.sym} 500 260 0 0 {name=l_MB3_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 540 230 0 1 {name=l_MB3_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 260 0 1 {name=l_MB3_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=MB3 w=5u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {5 uA feeding the output cascode gate, the clamp steals it} 580 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 230 0 1 {name=l_MNCO_D sig_type=std_logic lab=NCO}
C {lab_pin.sym} 920 260 0 0 {name=l_MNCO_G sig_type=std_logic lab=NCO}
C {lab_pin.sym} 960 290 0 1 {name=l_MNCO_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 260 0 1 {name=l_MNCO_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 260 0 0 {name=MNCO w=1u l=4u ng=1 m=1 model=sg13_hv_nmos}
T {copy of MNC} 1000 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 230 0 1 {name=l_MB4_D sig_type=std_logic lab=PC}
C {lab_pin.sym} 1340 260 0 0 {name=l_MB4_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 1380 290 0 1 {name=l_MB4_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 260 0 1 {name=l_MB4_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 260 0 0 {name=MB4 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {5 uA from the PMOS cascode reference} 1420 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 450 0 1 {name=l_MPCB_D sig_type=std_logic lab=PC}
C {lab_pin.sym} 80 420 0 0 {name=l_MPCB_G sig_type=std_logic lab=PC}
C {lab_pin.sym} 120 390 0 1 {name=l_MPCB_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 420 0 1 {name=l_MPCB_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 420 0 0 {name=MPCB w=1u l=3u ng=1 m=1 model=sg13_hv_pmos}
T {sets PC about 1.3 V under AVDD} 160 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 450 0 1 {name=l_MT_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 420 0 0 {name=l_MT_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 540 390 0 1 {name=l_MT_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 420 0 1 {name=l_MT_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 420 0 0 {name=MT w=240u l=2u ng=12 m=1 model=sg13_hv_pmos}
T {240 uA tail, 24 times MB0, sets gm near 1.7 mS} 580 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 450 0 1 {name=l_M1_D sig_type=std_logic lab=F1}
C {lab_pin.sym} 920 420 0 0 {name=l_M1_G sig_type=std_logic lab=FB}
C {lab_pin.sym} 960 390 0 1 {name=l_M1_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 960 420 0 1 {name=l_M1_B sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 420 0 0 {name=M1 w=400u l=0.5u ng=20 m=1 model=sg13_hv_pmos}
T {inverting input, near weak inversion for gm, 200 um2 for offset} 1000 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 450 0 1 {name=l_M2A_D sig_type=std_logic lab=F2}
C {lab_pin.sym} 1340 420 0 0 {name=l_M2A_G sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1380 390 0 1 {name=l_M2A_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1380 420 0 1 {name=l_M2A_B sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 420 0 0 {name=M2A w=400u l=0.5u ng=20 m=1 model=sg13_hv_pmos}
T {reference input, matched to M1} 1420 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 610 0 1 {name=l_M2B_D sig_type=std_logic lab=F2}
C {lab_pin.sym} 80 580 0 0 {name=l_M2B_G sig_type=std_logic lab=SS}
C {lab_pin.sym} 120 550 0 1 {name=l_M2B_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 580 0 1 {name=l_M2B_B sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 580 0 0 {name=M2B w=400u l=0.5u ng=20 m=1 model=sg13_hv_pmos}
T {soft-start input, takes the tail while SS is under VREF} 160 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 550 0 1 {name=l_MN1_D sig_type=std_logic lab=F1}
C {lab_pin.sym} 500 580 0 0 {name=l_MN1_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 610 0 1 {name=l_MN1_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 580 0 1 {name=l_MN1_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 580 0 0 {name=MN1 w=104u l=2u ng=4 m=1 model=sg13_hv_nmos}
T {130 uA sink, 0.2 V overdrive} 580 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 550 0 1 {name=l_MN2_D sig_type=std_logic lab=F2}
C {lab_pin.sym} 920 580 0 0 {name=l_MN2_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 610 0 1 {name=l_MN2_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 580 0 1 {name=l_MN2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 580 0 0 {name=MN2 w=104u l=2u ng=4 m=1 model=sg13_hv_nmos}
T {130 uA sink, matched to MN1} 1000 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 550 0 1 {name=l_MC1_D sig_type=std_logic lab=VC}
C {lab_pin.sym} 1340 580 0 0 {name=l_MC1_G sig_type=std_logic lab=NCO}
C {lab_pin.sym} 1380 610 0 1 {name=l_MC1_S sig_type=std_logic lab=F1}
C {lab_pin.sym} 1380 580 0 1 {name=l_MC1_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 580 0 0 {name=MC1 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos}
T {output cascode, 10 uA} 1420 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 710 0 1 {name=l_MC2_D sig_type=std_logic lab=X}
C {lab_pin.sym} 80 740 0 0 {name=l_MC2_G sig_type=std_logic lab=NC}
C {lab_pin.sym} 120 770 0 1 {name=l_MC2_S sig_type=std_logic lab=F2}
C {lab_pin.sym} 120 740 0 1 {name=l_MC2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 740 0 0 {name=MC2 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos}
T {diode-side cascode, 10 uA} 160 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 770 0 1 {name=l_MP1_D sig_type=std_logic lab=Y1}
C {lab_pin.sym} 500 740 0 0 {name=l_MP1_G sig_type=std_logic lab=X}
C {lab_pin.sym} 540 710 0 1 {name=l_MP1_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 740 0 1 {name=l_MP1_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 740 0 0 {name=MP1 w=30u l=2u ng=2 m=1 model=sg13_hv_pmos}
T {output mirror, 10 uA} 580 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 770 0 1 {name=l_MP2_D sig_type=std_logic lab=Y2}
C {lab_pin.sym} 920 740 0 0 {name=l_MP2_G sig_type=std_logic lab=X}
C {lab_pin.sym} 960 710 0 1 {name=l_MP2_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 740 0 1 {name=l_MP2_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 740 0 0 {name=MP2 w=30u l=2u ng=2 m=1 model=sg13_hv_pmos}
T {mirror diode side, matched to MP1} 1000 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 770 0 1 {name=l_MPC1_D sig_type=std_logic lab=VC}
C {lab_pin.sym} 1340 740 0 0 {name=l_MPC1_G sig_type=std_logic lab=PCO}
C {lab_pin.sym} 1380 710 0 1 {name=l_MPC1_S sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1380 740 0 1 {name=l_MPC1_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 740 0 0 {name=MPC1 w=15u l=1u ng=1 m=1 model=sg13_hv_pmos}
T {output PMOS cascode, on its own gate PCO} 1420 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 930 0 1 {name=l_MPC2_D sig_type=std_logic lab=X}
C {lab_pin.sym} 80 900 0 0 {name=l_MPC2_G sig_type=std_logic lab=PC}
C {lab_pin.sym} 120 870 0 1 {name=l_MPC2_S sig_type=std_logic lab=Y2}
C {lab_pin.sym} 120 900 0 1 {name=l_MPC2_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 900 0 0 {name=MPC2 w=15u l=1u ng=1 m=1 model=sg13_hv_pmos}
T {diode-side PMOS cascode} 160 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 930 0 1 {name=l_MRUN_D sig_type=std_logic lab=X}
C {lab_pin.sym} 500 900 0 0 {name=l_MRUN_G sig_type=std_logic lab=RUN}
C {lab_pin.sym} 540 870 0 1 {name=l_MRUN_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 900 0 1 {name=l_MRUN_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 900 0 0 {name=MRUN w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {turns the output mirror off so only the clamp holds VC} 580 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 930 0 1 {name=l_MRI1_D sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 920 900 0 0 {name=l_MRI1_G sig_type=std_logic lab=RUN}
C {lab_pin.sym} 960 870 0 1 {name=l_MRI1_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 900 0 1 {name=l_MRI1_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 900 0 0 {name=MRI1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {RUN inverter} 1000 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 870 0 1 {name=l_MRI2_D sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1340 900 0 0 {name=l_MRI2_G sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1380 930 0 1 {name=l_MRI2_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 900 0 1 {name=l_MRI2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 900 0 0 {name=MRI2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {RUN inverter} 1420 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1030 0 1 {name=l_MRD1_D sig_type=std_logic lab=VC}
C {lab_pin.sym} 80 1060 0 0 {name=l_MRD1_G sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 120 1090 0 1 {name=l_MRD1_S sig_type=std_logic lab=RD}
C {lab_pin.sym} 120 1060 0 1 {name=l_MRD1_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1060 0 0 {name=MRD1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {pull-down switch} 160 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1030 0 1 {name=l_MRD2_D sig_type=std_logic lab=RD}
C {lab_pin.sym} 500 1060 0 0 {name=l_MRD2_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 1090 0 1 {name=l_MRD2_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 1060 0 1 {name=l_MRD2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1060 0 0 {name=MRD2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {5 uA pull-down, the clamp pull-up wins} 580 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1090 0 1 {name=l_MAT_D sig_type=std_logic lab=CT}
C {lab_pin.sym} 920 1060 0 0 {name=l_MAT_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 960 1030 0 1 {name=l_MAT_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 1060 0 1 {name=l_MAT_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1060 0 0 {name=MAT w=10u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {10 uA clamp tail} 1000 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1090 0 1 {name=l_MA1_D sig_type=std_logic lab=CD}
C {lab_pin.sym} 1340 1060 0 0 {name=l_MA1_G sig_type=std_logic lab=VC}
C {lab_pin.sym} 1380 1030 0 1 {name=l_MA1_S sig_type=std_logic lab=CT}
C {lab_pin.sym} 1380 1060 0 1 {name=l_MA1_B sig_type=std_logic lab=CT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1060 0 0 {name=MA1 w=20u l=1u ng=1 m=1 model=sg13_hv_pmos}
T {VC sense, 1/8 of MA2 so the clamp acts about 100 mV under VALLEY, below the ramp valley with every offset} 1420 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1250 0 1 {name=l_MA2_D sig_type=std_logic lab=AGND}
C {lab_pin.sym} 80 1220 0 0 {name=l_MA2_G sig_type=std_logic lab=VALLEY}
C {lab_pin.sym} 120 1190 0 1 {name=l_MA2_S sig_type=std_logic lab=CT}
C {lab_pin.sym} 120 1220 0 1 {name=l_MA2_B sig_type=std_logic lab=CT}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1220 0 0 {name=MA2 w=160u l=1u ng=8 m=1 model=sg13_hv_pmos}
T {VALLEY sense, weak inversion} 160 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1190 0 1 {name=l_MA3_D sig_type=std_logic lab=CD}
C {lab_pin.sym} 500 1220 0 0 {name=l_MA3_G sig_type=std_logic lab=CD}
C {lab_pin.sym} 540 1250 0 1 {name=l_MA3_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 1220 0 1 {name=l_MA3_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1220 0 0 {name=MA3 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {clamp current diode} 580 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1190 0 1 {name=l_MA4_D sig_type=std_logic lab=NCO}
C {lab_pin.sym} 920 1220 0 0 {name=l_MA4_G sig_type=std_logic lab=CD}
C {lab_pin.sym} 960 1250 0 1 {name=l_MA4_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 1220 0 1 {name=l_MA4_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1220 0 0 {name=MA4 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {steals the 5 uA of NCO once MA1 carries more than 5 uA} 1000 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1190 0 1 {name=l_MA5_D sig_type=std_logic lab=CU}
C {lab_pin.sym} 1340 1220 0 0 {name=l_MA5_G sig_type=std_logic lab=CD}
C {lab_pin.sym} 1380 1250 0 1 {name=l_MA5_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 1220 0 1 {name=l_MA5_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1220 0 0 {name=MA5 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {copies the clamp current for the pull-up} 1420 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1410 0 1 {name=l_MA6_D sig_type=std_logic lab=CU}
C {lab_pin.sym} 80 1380 0 0 {name=l_MA6_G sig_type=std_logic lab=CU}
C {lab_pin.sym} 120 1350 0 1 {name=l_MA6_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 1380 0 1 {name=l_MA6_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1380 0 0 {name=MA6 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {pull-up mirror diode} 160 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1410 0 1 {name=l_MA7_D sig_type=std_logic lab=VC}
C {lab_pin.sym} 500 1380 0 0 {name=l_MA7_G sig_type=std_logic lab=CU}
C {lab_pin.sym} 540 1350 0 1 {name=l_MA7_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 1380 0 1 {name=l_MA7_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1380 0 0 {name=MA7 w=8u l=2u ng=2 m=1 model=sg13_hv_pmos}
T {lifts VC to the clamp from below with twice the clamp current, after reset or with RUN low} 580 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 1350 0 1 {name=l_CNCO_c0 sig_type=std_logic lab=NCO}
C {lab_pin.sym} 940 1410 0 1 {name=l_CNCO_c1 sig_type=std_logic lab=AGND}
C {sg13g2_pr/cap_cmim.sym} 940 1380 0 0 {name=CNCO w=18u l=18u m=1 model=cap_cmim}
T {0.5 pF, makes NCO the dominant pole of the clamp loop} 1000 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 1350 0 1 {name=l_Cwire_FB_p sig_type=std_logic lab=FB}
C {lab_pin.sym} 1360 1410 0 1 {name=l_Cwire_FB_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 1380 0 0 {name=Cwire_FB value=10f m=1}
T {estimated wire load} 1420 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 1510 0 1 {name=l_Cwire_VREF_p sig_type=std_logic lab=VREF}
C {lab_pin.sym} 100 1570 0 1 {name=l_Cwire_VREF_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 1540 0 0 {name=Cwire_VREF value=5f m=1}
T {estimated wire load} 160 1580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 1510 0 1 {name=l_Cwire_SS_p sig_type=std_logic lab=SS}
C {lab_pin.sym} 520 1570 0 1 {name=l_Cwire_SS_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 1540 0 0 {name=Cwire_SS value=5f m=1}
T {estimated wire load} 580 1580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 1510 0 1 {name=l_Cwire_VC_p sig_type=std_logic lab=VC}
C {lab_pin.sym} 940 1570 0 1 {name=l_Cwire_VC_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 940 1540 0 0 {name=Cwire_VC value=15f m=1}
T {estimated wire load} 1000 1580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 1510 0 1 {name=l_Cwire_TAIL_p sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1360 1570 0 1 {name=l_Cwire_TAIL_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 1540 0 0 {name=Cwire_TAIL value=10f m=1}
T {estimated wire load} 1420 1580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 1670 0 1 {name=l_Cwire_F1_p sig_type=std_logic lab=F1}
C {lab_pin.sym} 100 1730 0 1 {name=l_Cwire_F1_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 1700 0 0 {name=Cwire_F1 value=8f m=1}
T {estimated wire load} 160 1740 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 1670 0 1 {name=l_Cwire_F2_p sig_type=std_logic lab=F2}
C {lab_pin.sym} 520 1730 0 1 {name=l_Cwire_F2_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 1700 0 0 {name=Cwire_F2 value=8f m=1}
T {estimated wire load} 580 1740 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 1670 0 1 {name=l_Cwire_X_p sig_type=std_logic lab=X}
C {lab_pin.sym} 940 1730 0 1 {name=l_Cwire_X_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 940 1700 0 0 {name=Cwire_X value=5f m=1}
T {estimated wire load} 1000 1740 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 1670 0 1 {name=l_Cwire_NCO_p sig_type=std_logic lab=NCO}
C {lab_pin.sym} 1360 1730 0 1 {name=l_Cwire_NCO_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 1700 0 0 {name=Cwire_NCO value=5f m=1}
T {estimated wire load} 1420 1740 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 1830 0 1 {name=l_Cwire_IB_p sig_type=std_logic lab=IB}
C {lab_pin.sym} 100 1890 0 1 {name=l_Cwire_IB_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 1860 0 0 {name=Cwire_IB value=10f m=1}
T {estimated wire load} 160 1900 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 1830 0 1 {name=l_Cwire_NB_p sig_type=std_logic lab=NB}
C {lab_pin.sym} 520 1890 0 1 {name=l_Cwire_NB_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 1860 0 0 {name=Cwire_NB value=5f m=1}
T {estimated wire load} 580 1900 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 1830 0 1 {name=l_Cwire_CT_p sig_type=std_logic lab=CT}
C {lab_pin.sym} 940 1890 0 1 {name=l_Cwire_CT_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 940 1860 0 0 {name=Cwire_CT value=3f m=1}
T {estimated wire load} 1000 1900 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 1830 0 1 {name=l_Cwire_CU_p sig_type=std_logic lab=CU}
C {lab_pin.sym} 1360 1890 0 1 {name=l_Cwire_CU_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 1860 0 0 {name=Cwire_CU value=3f m=1}
T {estimated wire load} 1420 1900 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 2030 0 1 {name=l_MB5_D sig_type=std_logic lab=PCO}
C {lab_pin.sym} 80 2060 0 0 {name=l_MB5_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 2090 0 1 {name=l_MB5_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 2060 0 1 {name=l_MB5_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2060 0 0 {name=MB5 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {5 uA into the reference of PCO} 160 2100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 2090 0 1 {name=l_MPCBO_D sig_type=std_logic lab=PCO}
C {lab_pin.sym} 500 2060 0 0 {name=l_MPCBO_G sig_type=std_logic lab=PCO}
C {lab_pin.sym} 540 2030 0 1 {name=l_MPCBO_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 2060 0 1 {name=l_MPCBO_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2060 0 0 {name=MPCBO w=1u l=3u ng=1 m=1 model=sg13_hv_pmos}
T {copy of MPCB, so the upper clamp can turn MPC1 off alone} 580 2100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 2030 0 1 {name=l_CPCO_c0 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 940 2090 0 1 {name=l_CPCO_c1 sig_type=std_logic lab=PCO}
C {sg13g2_pr/cap_cmim.sym} 940 2060 0 0 {name=CPCO w=18u l=18u m=1 model=cap_cmim}
T {0.5 pF, makes PCO the dominant pole of the upper clamp loop} 1000 2100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 2190 0 1 {name=l_MUT_D sig_type=std_logic lab=CTU}
C {lab_pin.sym} 920 2220 0 0 {name=l_MUT_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 2250 0 1 {name=l_MUT_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 2220 0 1 {name=l_MUT_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 2220 0 0 {name=MUT w=8u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {10 uA upper clamp tail} 1000 2260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 2190 0 1 {name=l_MU1_D sig_type=std_logic lab=CDU}
C {lab_pin.sym} 1340 2220 0 0 {name=l_MU1_G sig_type=std_logic lab=VC}
C {lab_pin.sym} 1380 2250 0 1 {name=l_MU1_S sig_type=std_logic lab=CTU}
C {lab_pin.sym} 1380 2220 0 1 {name=l_MU1_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 2220 0 0 {name=MU1 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos}
T {VC sense of the upper clamp, weak inversion} 1420 2260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 2350 0 1 {name=l_MU2_D sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 80 2380 0 0 {name=l_MU2_G sig_type=std_logic lab=TOP}
C {lab_pin.sym} 120 2410 0 1 {name=l_MU2_S sig_type=std_logic lab=CTU}
C {lab_pin.sym} 120 2380 0 1 {name=l_MU2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2380 0 0 {name=MU2 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos}
T {clamp level sense at TOP, the ramp peak from ramp_generator, matched to MU1} 160 2420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 2410 0 1 {name=l_MU3_D sig_type=std_logic lab=CDU}
C {lab_pin.sym} 500 2380 0 0 {name=l_MU3_G sig_type=std_logic lab=CDU}
C {lab_pin.sym} 540 2350 0 1 {name=l_MU3_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 2380 0 1 {name=l_MU3_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2380 0 0 {name=MU3 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {upper clamp current diode} 580 2420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 2410 0 1 {name=l_MU4_D sig_type=std_logic lab=PCO}
C {lab_pin.sym} 920 2380 0 0 {name=l_MU4_G sig_type=std_logic lab=CDU}
C {lab_pin.sym} 960 2350 0 1 {name=l_MU4_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 2380 0 1 {name=l_MU4_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 2380 0 0 {name=MU4 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {lifts PCO and turns MPC1 off once the clamp carries more than 5 uA} 1000 2420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 2410 0 1 {name=l_MU5_D sig_type=std_logic lab=CPD}
C {lab_pin.sym} 1340 2380 0 0 {name=l_MU5_G sig_type=std_logic lab=CDU}
C {lab_pin.sym} 1380 2350 0 1 {name=l_MU5_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 2380 0 1 {name=l_MU5_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 2380 0 0 {name=MU5 w=8u l=2u ng=2 m=1 model=sg13_hv_pmos}
T {twice the clamp current for the pull-down} 1420 2420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 2510 0 1 {name=l_MU6_D sig_type=std_logic lab=CPD}
C {lab_pin.sym} 80 2540 0 0 {name=l_MU6_G sig_type=std_logic lab=CPD}
C {lab_pin.sym} 120 2570 0 1 {name=l_MU6_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 2540 0 1 {name=l_MU6_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2540 0 0 {name=MU6 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {pull-down mirror diode} 160 2580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 2510 0 1 {name=l_MU7_D sig_type=std_logic lab=VC}
C {lab_pin.sym} 500 2540 0 0 {name=l_MU7_G sig_type=std_logic lab=CPD}
C {lab_pin.sym} 540 2570 0 1 {name=l_MU7_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 2540 0 1 {name=l_MU7_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2540 0 0 {name=MU7 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {holds VC at the clamp once MPC1 is off} 580 2580 0 0 0.2 0.2 {layer=8}
