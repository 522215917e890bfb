v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zcd_comparator} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_AVDD lab=AVDD}
C {iopin.sym} 120 -60 0 0 {name=p_AGND lab=AGND}
C {iopin.sym} 240 -60 0 0 {name=p_LX lab=LX}
C {iopin.sym} 360 -60 0 0 {name=p_PGND lab=PGND}
C {iopin.sym} 480 -60 0 0 {name=p_VOUT lab=VOUT}
C {iopin.sym} 600 -60 0 0 {name=p_LS_ON lab=LS_ON}
C {iopin.sym} 720 -60 0 0 {name=p_T0 lab=T0}
C {iopin.sym} 840 -60 0 0 {name=p_T1 lab=T1}
C {iopin.sym} 960 -60 0 0 {name=p_T2 lab=T2}
C {iopin.sym} 1080 -60 0 0 {name=p_T3 lab=T3}
C {iopin.sym} 1200 -60 0 0 {name=p_T4 lab=T4}
C {iopin.sym} 1320 -60 0 0 {name=p_WIDE2 lab=WIDE2}
C {iopin.sym} 1440 -60 0 0 {name=p_WIDE4 lab=WIDE4}
C {iopin.sym} 1560 -60 0 0 {name=p_IB lab=IB}
C {iopin.sym} 1680 -60 0 0 {name=p_TRIP lab=TRIP}
C {lab_pin.sym} 120 130 0 1 {name=l_MB_D sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 100 0 0 {name=l_MB_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 70 0 1 {name=l_MB_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 100 0 1 {name=l_MB_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MB w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {takes the 10 uA of IB} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 130 0 1 {name=l_MSRC_DIODE_D sig_type=std_logic lab=vb}
C {lab_pin.sym} 500 100 0 0 {name=l_MSRC_DIODE_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 540 70 0 1 {name=l_MSRC_DIODE_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 100 0 1 {name=l_MSRC_DIODE_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=MSRC_DIODE w=40u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {80 uA into the gate-bias diode} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 130 0 1 {name=l_MSRC_SENSE_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 100 0 0 {name=l_MSRC_SENSE_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 960 70 0 1 {name=l_MSRC_SENSE_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 100 0 1 {name=l_MSRC_SENSE_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 100 0 0 {name=MSRC_SENSE w=40u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {80 uA against the sensing device} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 130 0 1 {name=l_MSRC_REF_D sig_type=std_logic lab=ref}
C {lab_pin.sym} 1340 100 0 0 {name=l_MSRC_REF_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 1380 70 0 1 {name=l_MSRC_REF_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 100 0 1 {name=l_MSRC_REF_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=MSRC_REF w=32u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {64 uA into the reference side, 16 trim units} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 290 0 1 {name=l_MSRC_BASE_D sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 80 260 0 0 {name=l_MSRC_BASE_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 230 0 1 {name=l_MSRC_BASE_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 260 0 1 {name=l_MSRC_BASE_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 260 0 0 {name=MSRC_BASE w=30u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {60 uA sets the mid-code threshold, which also covers the comparator delay} 160 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 290 0 1 {name=l_MSRC_T0_D sig_type=std_logic lab=trim0}
C {lab_pin.sym} 500 260 0 0 {name=l_MSRC_T0_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 540 230 0 1 {name=l_MSRC_T0_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 260 0 1 {name=l_MSRC_T0_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=MSRC_T0 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {one unit, 2 mA of coil current at one segment} 580 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 290 0 1 {name=l_MSRC_T1_D sig_type=std_logic lab=trim1}
C {lab_pin.sym} 920 260 0 0 {name=l_MSRC_T1_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 960 230 0 1 {name=l_MSRC_T1_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 260 0 1 {name=l_MSRC_T1_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 260 0 0 {name=MSRC_T1 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {two units} 1000 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 290 0 1 {name=l_MSRC_T2_D sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1340 260 0 0 {name=l_MSRC_T2_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 1380 230 0 1 {name=l_MSRC_T2_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 260 0 1 {name=l_MSRC_T2_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 260 0 0 {name=MSRC_T2 w=8u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {four units} 1420 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 450 0 1 {name=l_MSRC_T3_D sig_type=std_logic lab=trim3}
C {lab_pin.sym} 80 420 0 0 {name=l_MSRC_T3_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 390 0 1 {name=l_MSRC_T3_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 420 0 1 {name=l_MSRC_T3_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 420 0 0 {name=MSRC_T3 w=16u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {eight units} 160 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 450 0 1 {name=l_MSRC_T4_D sig_type=std_logic lab=trim4}
C {lab_pin.sym} 500 420 0 0 {name=l_MSRC_T4_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 540 390 0 1 {name=l_MSRC_T4_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 420 0 1 {name=l_MSRC_T4_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 420 0 0 {name=MSRC_T4 w=32u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {sixteen units} 580 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 390 0 1 {name=l_MT0_D sig_type=std_logic lab=trim0}
C {lab_pin.sym} 920 420 0 0 {name=l_MT0_G sig_type=std_logic lab=T0}
C {lab_pin.sym} 960 450 0 1 {name=l_MT0_S sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 960 420 0 1 {name=l_MT0_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 420 0 0 {name=MT0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {trim switch, near ground} 1000 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 390 0 1 {name=l_MT1_D sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1340 420 0 0 {name=l_MT1_G sig_type=std_logic lab=T1}
C {lab_pin.sym} 1380 450 0 1 {name=l_MT1_S sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 1380 420 0 1 {name=l_MT1_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 420 0 0 {name=MT1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {trim switch} 1420 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 550 0 1 {name=l_MT2_D sig_type=std_logic lab=trim2}
C {lab_pin.sym} 80 580 0 0 {name=l_MT2_G sig_type=std_logic lab=T2}
C {lab_pin.sym} 120 610 0 1 {name=l_MT2_S sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 120 580 0 1 {name=l_MT2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 580 0 0 {name=MT2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {trim switch} 160 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 550 0 1 {name=l_MT3_D sig_type=std_logic lab=trim3}
C {lab_pin.sym} 500 580 0 0 {name=l_MT3_G sig_type=std_logic lab=T3}
C {lab_pin.sym} 540 610 0 1 {name=l_MT3_S sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 540 580 0 1 {name=l_MT3_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 580 0 0 {name=MT3 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {trim switch} 580 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 550 0 1 {name=l_MT4_D sig_type=std_logic lab=trim4}
C {lab_pin.sym} 920 580 0 0 {name=l_MT4_G sig_type=std_logic lab=T4}
C {lab_pin.sym} 960 610 0 1 {name=l_MT4_S sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 960 580 0 1 {name=l_MT4_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 580 0 0 {name=MT4 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {trim switch} 1000 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 550 0 1 {name=l_MCG_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 1340 580 0 0 {name=l_MCG_G sig_type=std_logic lab=vb}
C {lab_pin.sym} 1380 610 0 1 {name=l_MCG_S sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 1380 580 0 1 {name=l_MCG_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 580 0 0 {name=MCG w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos}
T {sensing device, gm near 1 mS} 1420 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 710 0 1 {name=l_MDI_D sig_type=std_logic lab=vb}
C {lab_pin.sym} 80 740 0 0 {name=l_MDI_G sig_type=std_logic lab=vb}
C {lab_pin.sym} 120 770 0 1 {name=l_MDI_S sig_type=std_logic lab=ref}
C {lab_pin.sym} 120 740 0 1 {name=l_MDI_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 740 0 0 {name=MDI w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos}
T {gate-bias diode matched to MCG} 160 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 710 0 1 {name=l_RS0_P sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 520 770 0 1 {name=l_RS0_M sig_type=std_logic lab=sense}
C {sg13g2_pr/rsil.sym} 520 740 0 0 {name=RS0 w=1u l=280u b=0 m=1 model=rsil body=AGND}
T {2 kohm} 580 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 710 0 1 {name=l_RS1_P sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 940 770 0 1 {name=l_RS1_M sig_type=std_logic lab=sense_w2}
C {sg13g2_pr/rsil.sym} 940 740 0 0 {name=RS1 w=1u l=280u b=0 m=1 model=rsil body=AGND}
T {2 kohm in parallel with two segments} 1000 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 710 0 1 {name=l_RS2_P sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 1360 770 0 1 {name=l_RS2_M sig_type=std_logic lab=sense_w4}
C {sg13g2_pr/rsil.sym} 1360 740 0 0 {name=RS2 w=1u l=140u b=0 m=1 model=rsil body=AGND}
T {1 kohm in parallel with four segments} 1420 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 870 0 1 {name=l_MSW2_D sig_type=std_logic lab=sense_w2}
C {lab_pin.sym} 80 900 0 0 {name=l_MSW2_G sig_type=std_logic lab=WIDE2}
C {lab_pin.sym} 120 930 0 1 {name=l_MSW2_S sig_type=std_logic lab=sense}
C {lab_pin.sym} 120 900 0 1 {name=l_MSW2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=MSW2 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {about 2% of its leg} 160 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 870 0 1 {name=l_MSW4_D sig_type=std_logic lab=sense_w4}
C {lab_pin.sym} 500 900 0 0 {name=l_MSW4_G sig_type=std_logic lab=WIDE4}
C {lab_pin.sym} 540 930 0 1 {name=l_MSW4_S sig_type=std_logic lab=sense}
C {lab_pin.sym} 540 900 0 1 {name=l_MSW4_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 900 0 0 {name=MSW4 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos}
T {about 2% of its leg} 580 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 870 0 1 {name=l_RR0_P sig_type=std_logic lab=ref}
C {lab_pin.sym} 940 930 0 1 {name=l_RR0_M sig_type=std_logic lab=ref_bottom}
C {sg13g2_pr/rsil.sym} 940 900 0 0 {name=RR0 w=1u l=280u b=0 m=1 model=rsil body=AGND}
T {matches RS0} 1000 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 870 0 1 {name=l_RR1_P sig_type=std_logic lab=ref}
C {lab_pin.sym} 1360 930 0 1 {name=l_RR1_M sig_type=std_logic lab=ref_w2}
C {sg13g2_pr/rsil.sym} 1360 900 0 0 {name=RR1 w=1u l=280u b=0 m=1 model=rsil body=AGND}
T {matches RS1} 1420 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 1030 0 1 {name=l_RR2_P sig_type=std_logic lab=ref}
C {lab_pin.sym} 100 1090 0 1 {name=l_RR2_M sig_type=std_logic lab=ref_w4}
C {sg13g2_pr/rsil.sym} 100 1060 0 0 {name=RR2 w=1u l=140u b=0 m=1 model=rsil body=AGND}
T {matches RS2} 160 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1030 0 1 {name=l_MRW2_D sig_type=std_logic lab=ref_w2}
C {lab_pin.sym} 500 1060 0 0 {name=l_MRW2_G sig_type=std_logic lab=WIDE2}
C {lab_pin.sym} 540 1090 0 1 {name=l_MRW2_S sig_type=std_logic lab=ref_bottom}
C {lab_pin.sym} 540 1060 0 1 {name=l_MRW2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1060 0 0 {name=MRW2 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {matches MSW2} 580 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1030 0 1 {name=l_MRW4_D sig_type=std_logic lab=ref_w4}
C {lab_pin.sym} 920 1060 0 0 {name=l_MRW4_G sig_type=std_logic lab=WIDE4}
C {lab_pin.sym} 960 1090 0 1 {name=l_MRW4_S sig_type=std_logic lab=ref_bottom}
C {lab_pin.sym} 960 1060 0 1 {name=l_MRW4_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1060 0 0 {name=MRW4 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos}
T {matches MSW4} 1000 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1030 0 1 {name=l_MSAMPLE_D sig_type=std_logic lab=LX}
C {lab_pin.sym} 1340 1060 0 0 {name=l_MSAMPLE_G sig_type=std_logic lab=LS_ON}
C {lab_pin.sym} 1380 1090 0 1 {name=l_MSAMPLE_S sig_type=std_logic lab=sense}
C {lab_pin.sym} 1380 1060 0 1 {name=l_MSAMPLE_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1060 0 0 {name=MSAMPLE w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos}
T {about 60 ohm, small against 2 kohm} 1420 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1190 0 1 {name=l_MREFSW_D sig_type=std_logic lab=PGND}
C {lab_pin.sym} 80 1220 0 0 {name=l_MREFSW_G sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 1250 0 1 {name=l_MREFSW_S sig_type=std_logic lab=ref_bottom}
C {lab_pin.sym} 120 1220 0 1 {name=l_MREFSW_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1220 0 0 {name=MREFSW w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos}
T {matches the sampling switch} 160 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1190 0 1 {name=l_MCLAMP_D sig_type=std_logic lab=sense}
C {lab_pin.sym} 500 1220 0 0 {name=l_MCLAMP_G sig_type=std_logic lab=ls_off}
C {lab_pin.sym} 540 1250 0 1 {name=l_MCLAMP_S sig_type=std_logic lab=PGND}
C {lab_pin.sym} 540 1220 0 1 {name=l_MCLAMP_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1220 0 0 {name=MCLAMP w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {holds the sense node while the low side is off} 580 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1190 0 1 {name=l_MHOLD_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 1220 0 0 {name=l_MHOLD_G sig_type=std_logic lab=ls_off}
C {lab_pin.sym} 960 1250 0 1 {name=l_MHOLD_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 1220 0 1 {name=l_MHOLD_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1220 0 0 {name=MHOLD w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {holds d1 low while the low side is off, so each pulse starts untripped} 1000 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1190 0 1 {name=l_MLSIN_D sig_type=std_logic lab=ls_off}
C {lab_pin.sym} 1340 1220 0 0 {name=l_MLSIN_G sig_type=std_logic lab=LS_ON}
C {lab_pin.sym} 1380 1250 0 1 {name=l_MLSIN_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 1220 0 1 {name=l_MLSIN_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1220 0 0 {name=MLSIN w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {clamp gate} 1420 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1410 0 1 {name=l_MLSIP_D sig_type=std_logic lab=ls_off}
C {lab_pin.sym} 80 1380 0 0 {name=l_MLSIP_G sig_type=std_logic lab=LS_ON}
C {lab_pin.sym} 120 1350 0 1 {name=l_MLSIP_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 1380 0 1 {name=l_MLSIP_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1380 0 0 {name=MLSIP w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {clamp gate} 160 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1350 0 1 {name=l_MO1N_D sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 500 1380 0 0 {name=l_MO1N_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 1410 0 1 {name=l_MO1N_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 1380 0 1 {name=l_MO1N_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1380 0 0 {name=MO1N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {low trip point, d1 swings from near ground} 580 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1410 0 1 {name=l_MO1P_D sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 920 1380 0 0 {name=l_MO1P_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 960 1350 0 1 {name=l_MO1P_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 1380 0 1 {name=l_MO1P_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1380 0 0 {name=MO1P w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {low trip point, d1 swings from near ground} 1000 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1350 0 1 {name=l_MO2N_D sig_type=std_logic lab=trip_raw}
C {lab_pin.sym} 1340 1380 0 0 {name=l_MO2N_G sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 1380 1410 0 1 {name=l_MO2N_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 1380 0 1 {name=l_MO2N_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1380 0 0 {name=MO2N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {gain stage} 1420 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1570 0 1 {name=l_MO2P_D sig_type=std_logic lab=trip_raw}
C {lab_pin.sym} 80 1540 0 0 {name=l_MO2P_G sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 120 1510 0 1 {name=l_MO2P_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 1540 0 1 {name=l_MO2P_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1540 0 0 {name=MO2P w=2.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {gain stage} 160 1580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1510 0 1 {name=l_MBD1N_D sig_type=std_logic lab=ls_late_b}
C {lab_pin.sym} 500 1540 0 0 {name=l_MBD1N_G sig_type=std_logic lab=LS_ON}
C {lab_pin.sym} 540 1570 0 1 {name=l_MBD1N_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 1540 0 1 {name=l_MBD1N_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1540 0 0 {name=MBD1N w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {weak stage of the blanking delay} 580 1580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1570 0 1 {name=l_MBD1P_D sig_type=std_logic lab=ls_late_b}
C {lab_pin.sym} 920 1540 0 0 {name=l_MBD1P_G sig_type=std_logic lab=LS_ON}
C {lab_pin.sym} 960 1510 0 1 {name=l_MBD1P_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 1540 0 1 {name=l_MBD1P_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1540 0 0 {name=MBD1P w=0.6u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {weak stage of the blanking delay} 1000 1580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 1510 0 1 {name=l_CBD_c0 sig_type=std_logic lab=ls_late_b}
C {lab_pin.sym} 1360 1570 0 1 {name=l_CBD_c1 sig_type=std_logic lab=AGND}
C {sg13g2_pr/cap_cmim.sym} 1360 1540 0 0 {name=CBD w=5u l=5u m=1 model=cap_cmim}
T {40 fF blanking delay} 1420 1580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1670 0 1 {name=l_MBD2N_D sig_type=std_logic lab=ls_late}
C {lab_pin.sym} 80 1700 0 0 {name=l_MBD2N_G sig_type=std_logic lab=ls_late_b}
C {lab_pin.sym} 120 1730 0 1 {name=l_MBD2N_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 1700 0 1 {name=l_MBD2N_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1700 0 0 {name=MBD2N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {restores the edge} 160 1740 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1730 0 1 {name=l_MBD2P_D sig_type=std_logic lab=ls_late}
C {lab_pin.sym} 500 1700 0 0 {name=l_MBD2P_G sig_type=std_logic lab=ls_late_b}
C {lab_pin.sym} 540 1670 0 1 {name=l_MBD2P_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 1700 0 1 {name=l_MBD2P_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1700 0 0 {name=MBD2P w=2.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {restores the edge} 580 1740 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1670 0 1 {name=l_MNA_D sig_type=std_logic lab=trip_n}
C {lab_pin.sym} 920 1700 0 0 {name=l_MNA_G sig_type=std_logic lab=trip_raw}
C {lab_pin.sym} 960 1730 0 1 {name=l_MNA_S sig_type=std_logic lab=nand_x}
C {lab_pin.sym} 960 1700 0 1 {name=l_MNA_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1700 0 0 {name=MNA w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {output gate} 1000 1740 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1670 0 1 {name=l_MNB_D sig_type=std_logic lab=nand_x}
C {lab_pin.sym} 1340 1700 0 0 {name=l_MNB_G sig_type=std_logic lab=ls_late}
C {lab_pin.sym} 1380 1730 0 1 {name=l_MNB_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 1700 0 1 {name=l_MNB_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1700 0 0 {name=MNB w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {output gate} 1420 1740 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1890 0 1 {name=l_MPA_D sig_type=std_logic lab=trip_n}
C {lab_pin.sym} 80 1860 0 0 {name=l_MPA_G sig_type=std_logic lab=trip_raw}
C {lab_pin.sym} 120 1830 0 1 {name=l_MPA_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 1860 0 1 {name=l_MPA_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1860 0 0 {name=MPA w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {output gate} 160 1900 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1890 0 1 {name=l_MPB_D sig_type=std_logic lab=trip_n}
C {lab_pin.sym} 500 1860 0 0 {name=l_MPB_G sig_type=std_logic lab=ls_late}
C {lab_pin.sym} 540 1830 0 1 {name=l_MPB_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 1860 0 1 {name=l_MPB_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1860 0 0 {name=MPB w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {output gate} 580 1900 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1830 0 1 {name=l_MO3N_D sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 920 1860 0 0 {name=l_MO3N_G sig_type=std_logic lab=trip_n}
C {lab_pin.sym} 960 1890 0 1 {name=l_MO3N_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 1860 0 1 {name=l_MO3N_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1860 0 0 {name=MO3N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {drives the ZCD latch} 1000 1900 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1890 0 1 {name=l_MO3P_D sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1340 1860 0 0 {name=l_MO3P_G sig_type=std_logic lab=trip_n}
C {lab_pin.sym} 1380 1830 0 1 {name=l_MO3P_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 1860 0 1 {name=l_MO3P_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1860 0 0 {name=MO3P w=5u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {drives the ZCD latch} 1420 1900 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 1990 0 1 {name=l_Cwire_sense_p sig_type=std_logic lab=sense}
C {lab_pin.sym} 100 2050 0 1 {name=l_Cwire_sense_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 2020 0 0 {name=Cwire_sense value=20f m=1}
T {estimated wire load} 160 2060 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 1990 0 1 {name=l_Cwire_sense_top_p sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 520 2050 0 1 {name=l_Cwire_sense_top_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 2020 0 0 {name=Cwire_sense_top value=10f m=1}
T {estimated wire load} 580 2060 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 1990 0 1 {name=l_Cwire_ref_p sig_type=std_logic lab=ref}
C {lab_pin.sym} 940 2050 0 1 {name=l_Cwire_ref_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 940 2020 0 0 {name=Cwire_ref value=10f m=1}
T {estimated wire load} 1000 2060 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 1990 0 1 {name=l_Cwire_d1_p sig_type=std_logic lab=d1}
C {lab_pin.sym} 1360 2050 0 1 {name=l_Cwire_d1_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 2020 0 0 {name=Cwire_d1 value=5f m=1}
T {estimated wire load} 1420 2060 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 2150 0 1 {name=l_Cwire_vb_p sig_type=std_logic lab=vb}
C {lab_pin.sym} 100 2210 0 1 {name=l_Cwire_vb_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 2180 0 0 {name=Cwire_vb value=10f m=1}
T {estimated wire load} 160 2220 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 2150 0 1 {name=l_Cwire_TRIP_p sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 520 2210 0 1 {name=l_Cwire_TRIP_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 2180 0 0 {name=Cwire_TRIP value=5f m=1}
T {estimated wire load} 580 2220 0 0 0.2 0.2 {layer=8}
