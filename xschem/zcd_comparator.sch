v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zcd_comparator} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_AVDD lab=AVDD}
C {iopin.sym} 120 -60 0 0 {name=p_AGND lab=AGND}
C {iopin.sym} 240 -60 0 0 {name=p_DVDD lab=DVDD}
C {iopin.sym} 360 -60 0 0 {name=p_LX lab=LX}
C {iopin.sym} 480 -60 0 0 {name=p_PGND lab=PGND}
C {iopin.sym} 600 -60 0 0 {name=p_VOUT lab=VOUT}
C {iopin.sym} 720 -60 0 0 {name=p_LS_ON lab=LS_ON}
C {iopin.sym} 840 -60 0 0 {name=p_FORCE lab=FORCE}
C {iopin.sym} 960 -60 0 0 {name=p_T0 lab=T0}
C {iopin.sym} 1080 -60 0 0 {name=p_T1 lab=T1}
C {iopin.sym} 1200 -60 0 0 {name=p_T2 lab=T2}
C {iopin.sym} 1320 -60 0 0 {name=p_T3 lab=T3}
C {iopin.sym} 1440 -60 0 0 {name=p_T4 lab=T4}
C {iopin.sym} 1560 -60 0 0 {name=p_WIDE2 lab=WIDE2}
C {iopin.sym} 1680 -60 0 0 {name=p_WIDE4 lab=WIDE4}
C {iopin.sym} 1800 -60 0 0 {name=p_IB lab=IB}
C {iopin.sym} 1920 -60 0 0 {name=p_TRIP lab=TRIP}
C {lab_pin.sym} 120 130 0 1 {name=l_MB_D sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 100 0 0 {name=l_MB_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 70 0 1 {name=l_MB_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 100 0 1 {name=l_MB_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MB w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {takes the 10 uA of IB} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 130 0 1 {name=l_MTAIL_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 100 0 0 {name=l_MTAIL_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 540 70 0 1 {name=l_MTAIL_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 100 0 1 {name=l_MTAIL_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=MTAIL w=50u l=0.5u ng=2 m=1 model=sg13_hv_pmos}
T {100 uA tail, sets the pair's speed} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 130 0 1 {name=l_MREF_D sig_type=std_logic lab=ref}
C {lab_pin.sym} 920 100 0 0 {name=l_MREF_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 960 70 0 1 {name=l_MREF_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 100 0 1 {name=l_MREF_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 100 0 0 {name=MREF w=28u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {56 uA into the reference resistors, centres the trim range} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 130 0 1 {name=l_MNFEED_D sig_type=std_logic lab=nd}
C {lab_pin.sym} 1340 100 0 0 {name=l_MNFEED_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 1380 70 0 1 {name=l_MNFEED_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 100 0 1 {name=l_MNFEED_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=MNFEED w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {10 uA into the trim diode} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 230 0 1 {name=l_MND_D sig_type=std_logic lab=nd}
C {lab_pin.sym} 80 260 0 0 {name=l_MND_G sig_type=std_logic lab=nd}
C {lab_pin.sym} 120 290 0 1 {name=l_MND_S sig_type=std_logic lab=nd_sw}
C {lab_pin.sym} 120 260 0 1 {name=l_MND_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 260 0 0 {name=MND w=10u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {trim diode, five units of 2 uA, long for matching} 160 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 230 0 1 {name=l_MNDSW_D sig_type=std_logic lab=nd_sw}
C {lab_pin.sym} 500 260 0 0 {name=l_MNDSW_G sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 540 290 0 1 {name=l_MNDSW_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 260 0 1 {name=l_MNDSW_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=MNDSW w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {a selected trim switch at DVDD, so the unit currents keep their ratio at 1.08 V} 580 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 230 0 1 {name=l_MTS0_D sig_type=std_logic lab=pt}
C {lab_pin.sym} 920 260 0 0 {name=l_MTS0_G sig_type=std_logic lab=nd}
C {lab_pin.sym} 960 290 0 1 {name=l_MTS0_S sig_type=std_logic lab=ts0}
C {lab_pin.sym} 960 260 0 1 {name=l_MTS0_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 260 0 0 {name=MTS0 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {one unit, 2 mA of coil current} 1000 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 230 0 1 {name=l_MTW0_D sig_type=std_logic lab=ts0}
C {lab_pin.sym} 1340 260 0 0 {name=l_MTW0_G sig_type=std_logic lab=T0}
C {lab_pin.sym} 1380 290 0 1 {name=l_MTW0_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 260 0 1 {name=l_MTW0_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 260 0 0 {name=MTW0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {switch at the grounded source, width follows the unit} 1420 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 390 0 1 {name=l_MTS1_D sig_type=std_logic lab=pt}
C {lab_pin.sym} 80 420 0 0 {name=l_MTS1_G sig_type=std_logic lab=nd}
C {lab_pin.sym} 120 450 0 1 {name=l_MTS1_S sig_type=std_logic lab=ts1}
C {lab_pin.sym} 120 420 0 1 {name=l_MTS1_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 420 0 0 {name=MTS1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {two units} 160 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 390 0 1 {name=l_MTW1_D sig_type=std_logic lab=ts1}
C {lab_pin.sym} 500 420 0 0 {name=l_MTW1_G sig_type=std_logic lab=T1}
C {lab_pin.sym} 540 450 0 1 {name=l_MTW1_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 420 0 1 {name=l_MTW1_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=MTW1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {trim switch} 580 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 390 0 1 {name=l_MTS2_D sig_type=std_logic lab=pt}
C {lab_pin.sym} 920 420 0 0 {name=l_MTS2_G sig_type=std_logic lab=nd}
C {lab_pin.sym} 960 450 0 1 {name=l_MTS2_S sig_type=std_logic lab=ts2}
C {lab_pin.sym} 960 420 0 1 {name=l_MTS2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 420 0 0 {name=MTS2 w=8u l=2u ng=1 m=1 model=sg13_hv_nmos}
T {four units} 1000 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 390 0 1 {name=l_MTW2_D sig_type=std_logic lab=ts2}
C {lab_pin.sym} 1340 420 0 0 {name=l_MTW2_G sig_type=std_logic lab=T2}
C {lab_pin.sym} 1380 450 0 1 {name=l_MTW2_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 420 0 1 {name=l_MTW2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 420 0 0 {name=MTW2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {trim switch} 1420 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 550 0 1 {name=l_MTS3_D sig_type=std_logic lab=pt}
C {lab_pin.sym} 80 580 0 0 {name=l_MTS3_G sig_type=std_logic lab=nd}
C {lab_pin.sym} 120 610 0 1 {name=l_MTS3_S sig_type=std_logic lab=ts3}
C {lab_pin.sym} 120 580 0 1 {name=l_MTS3_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 580 0 0 {name=MTS3 w=16u l=2u ng=2 m=1 model=sg13_hv_nmos}
T {eight units} 160 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 550 0 1 {name=l_MTW3_D sig_type=std_logic lab=ts3}
C {lab_pin.sym} 500 580 0 0 {name=l_MTW3_G sig_type=std_logic lab=T3}
C {lab_pin.sym} 540 610 0 1 {name=l_MTW3_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 580 0 1 {name=l_MTW3_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 580 0 0 {name=MTW3 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {trim switch} 580 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 550 0 1 {name=l_MTS4_D sig_type=std_logic lab=pt}
C {lab_pin.sym} 920 580 0 0 {name=l_MTS4_G sig_type=std_logic lab=nd}
C {lab_pin.sym} 960 610 0 1 {name=l_MTS4_S sig_type=std_logic lab=ts4}
C {lab_pin.sym} 960 580 0 1 {name=l_MTS4_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 580 0 0 {name=MTS4 w=32u l=2u ng=4 m=1 model=sg13_hv_nmos}
T {sixteen units} 1000 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 550 0 1 {name=l_MTW4_D sig_type=std_logic lab=ts4}
C {lab_pin.sym} 1340 580 0 0 {name=l_MTW4_G sig_type=std_logic lab=T4}
C {lab_pin.sym} 1380 610 0 1 {name=l_MTW4_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 580 0 1 {name=l_MTW4_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 580 0 0 {name=MTW4 w=16u l=0.45u ng=2 m=1 model=sg13_hv_nmos}
T {trim switch} 1420 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 770 0 1 {name=l_MPT_D sig_type=std_logic lab=pt}
C {lab_pin.sym} 80 740 0 0 {name=l_MPT_G sig_type=std_logic lab=pt}
C {lab_pin.sym} 120 710 0 1 {name=l_MPT_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 740 0 1 {name=l_MPT_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 740 0 0 {name=MPT w=6u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {turns the trim sinks around, the sinks keep their headroom} 160 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 770 0 1 {name=l_MPTM_D sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 500 740 0 0 {name=l_MPTM_G sig_type=std_logic lab=pt}
C {lab_pin.sym} 540 710 0 1 {name=l_MPTM_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 740 0 1 {name=l_MPTM_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 740 0 0 {name=MPTM w=6u l=0.5u ng=1 m=1 model=sg13_hv_pmos}
T {trim current into the sense side, small drain on sense_top} 580 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 710 0 1 {name=l_RV_P sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 940 770 0 1 {name=l_RV_M sig_type=std_logic lab=sense_top}
C {sg13g2_pr/rppd.sym} 940 740 0 0 {name=RV w=0.5u l=35u b=0 m=1 model=rppd body=AGND}
T {about 19 kohm, threshold term proportional to VOUT for the slope VOUT/L} 1000 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 710 0 1 {name=l_RS0_P sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 1360 770 0 1 {name=l_RS0_M sig_type=std_logic lab=sense}
C {sg13g2_pr/rsil.sym} 1360 740 0 0 {name=RS0 w=0.5u l=280u b=0 m=1 model=rsil body=AGND}
T {4 kohm, narrow to keep sense_top fast} 1420 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 870 0 1 {name=l_RS1_P sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 100 930 0 1 {name=l_RS1_M sig_type=std_logic lab=sense_w2}
C {sg13g2_pr/rsil.sym} 100 900 0 0 {name=RS1 w=0.5u l=280u b=0 m=1 model=rsil body=AGND}
T {4 kohm in parallel with two segments} 160 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 870 0 1 {name=l_RS2_P sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 520 930 0 1 {name=l_RS2_M sig_type=std_logic lab=sense_w4}
C {sg13g2_pr/rsil.sym} 520 900 0 0 {name=RS2 w=0.5u l=140u b=0 m=1 model=rsil body=AGND}
T {2 kohm in parallel with four segments} 580 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 870 0 1 {name=l_MSW2_D sig_type=std_logic lab=sense_w2}
C {lab_pin.sym} 920 900 0 0 {name=l_MSW2_G sig_type=std_logic lab=WIDE2}
C {lab_pin.sym} 960 930 0 1 {name=l_MSW2_S sig_type=std_logic lab=sense}
C {lab_pin.sym} 960 900 0 1 {name=l_MSW2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 900 0 0 {name=MSW2 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {about 1% of its leg} 1000 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 870 0 1 {name=l_MSW4_D sig_type=std_logic lab=sense_w4}
C {lab_pin.sym} 1340 900 0 0 {name=l_MSW4_G sig_type=std_logic lab=WIDE4}
C {lab_pin.sym} 1380 930 0 1 {name=l_MSW4_S sig_type=std_logic lab=sense}
C {lab_pin.sym} 1380 900 0 1 {name=l_MSW4_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 900 0 0 {name=MSW4 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos}
T {about 1% of its leg} 1420 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 1030 0 1 {name=l_RR0_P sig_type=std_logic lab=ref}
C {lab_pin.sym} 100 1090 0 1 {name=l_RR0_M sig_type=std_logic lab=ref_bottom}
C {sg13g2_pr/rsil.sym} 100 1060 0 0 {name=RR0 w=0.5u l=280u b=0 m=1 model=rsil body=AGND}
T {matches RS0} 160 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 1030 0 1 {name=l_RR1_P sig_type=std_logic lab=ref}
C {lab_pin.sym} 520 1090 0 1 {name=l_RR1_M sig_type=std_logic lab=ref_w2}
C {sg13g2_pr/rsil.sym} 520 1060 0 0 {name=RR1 w=0.5u l=280u b=0 m=1 model=rsil body=AGND}
T {matches RS1} 580 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 1030 0 1 {name=l_RR2_P sig_type=std_logic lab=ref}
C {lab_pin.sym} 940 1090 0 1 {name=l_RR2_M sig_type=std_logic lab=ref_w4}
C {sg13g2_pr/rsil.sym} 940 1060 0 0 {name=RR2 w=0.5u l=140u b=0 m=1 model=rsil body=AGND}
T {matches RS2} 1000 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1030 0 1 {name=l_MRW2_D sig_type=std_logic lab=ref_w2}
C {lab_pin.sym} 1340 1060 0 0 {name=l_MRW2_G sig_type=std_logic lab=WIDE2}
C {lab_pin.sym} 1380 1090 0 1 {name=l_MRW2_S sig_type=std_logic lab=ref_bottom}
C {lab_pin.sym} 1380 1060 0 1 {name=l_MRW2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1060 0 0 {name=MRW2 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {matches MSW2} 1420 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1190 0 1 {name=l_MRW4_D sig_type=std_logic lab=ref_w4}
C {lab_pin.sym} 80 1220 0 0 {name=l_MRW4_G sig_type=std_logic lab=WIDE4}
C {lab_pin.sym} 120 1250 0 1 {name=l_MRW4_S sig_type=std_logic lab=ref_bottom}
C {lab_pin.sym} 120 1220 0 1 {name=l_MRW4_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1220 0 0 {name=MRW4 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos}
T {matches MSW4} 160 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1190 0 1 {name=l_MSAMPLE_D sig_type=std_logic lab=LX}
C {lab_pin.sym} 500 1220 0 0 {name=l_MSAMPLE_G sig_type=std_logic lab=ls_late}
C {lab_pin.sym} 540 1250 0 1 {name=l_MSAMPLE_S sig_type=std_logic lab=sense}
C {lab_pin.sym} 540 1220 0 1 {name=l_MSAMPLE_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1220 0 0 {name=MSAMPLE w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos}
T {about 60 ohm, small against 4 kohm; closes after the blanking time, so the dead-time dip of LX never reaches sense_top} 580 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1190 0 1 {name=l_MREFSW_D sig_type=std_logic lab=PGND}
C {lab_pin.sym} 920 1220 0 0 {name=l_MREFSW_G sig_type=std_logic lab=force_n}
C {lab_pin.sym} 960 1250 0 1 {name=l_MREFSW_S sig_type=std_logic lab=ref_bottom}
C {lab_pin.sym} 960 1220 0 1 {name=l_MREFSW_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1220 0 0 {name=MREFSW w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos}
T {matches the sampling switch, opens in forced CCM} 1000 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 1190 0 1 {name=l_RF_P sig_type=std_logic lab=ref_bottom}
C {lab_pin.sym} 1360 1250 0 1 {name=l_RF_M sig_type=std_logic lab=PGND}
C {sg13g2_pr/rsil.sym} 1360 1220 0 0 {name=RF w=0.5u l=180u b=0 m=1 model=rsil body=AGND}
T {2.5 kohm: 56 uA lift the reference by 140 mV, near -150 mA of coil current with four segments} 1420 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1350 0 1 {name=l_MFN_D sig_type=std_logic lab=force_n}
C {lab_pin.sym} 80 1380 0 0 {name=l_MFN_G sig_type=std_logic lab=FORCE}
C {lab_pin.sym} 120 1410 0 1 {name=l_MFN_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 1380 0 1 {name=l_MFN_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1380 0 0 {name=MFN w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {static, small} 160 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1410 0 1 {name=l_MFP_D sig_type=std_logic lab=force_n}
C {lab_pin.sym} 500 1380 0 0 {name=l_MFP_G sig_type=std_logic lab=FORCE}
C {lab_pin.sym} 540 1350 0 1 {name=l_MFP_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 1380 0 1 {name=l_MFP_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1380 0 0 {name=MFP w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {static, small} 580 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1350 0 1 {name=l_MCLAMP_D sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 920 1380 0 0 {name=l_MCLAMP_G sig_type=std_logic lab=ls_late_b}
C {lab_pin.sym} 960 1410 0 1 {name=l_MCLAMP_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 1380 0 1 {name=l_MCLAMP_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1380 0 0 {name=MCLAMP w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {holds sense_top below the reference until sampling starts, so each pulse starts untripped} 1000 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1350 0 1 {name=l_MLSIN_D sig_type=std_logic lab=ls_late}
C {lab_pin.sym} 1340 1380 0 0 {name=l_MLSIN_G sig_type=std_logic lab=ls_late_b}
C {lab_pin.sym} 1380 1410 0 1 {name=l_MLSIN_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 1380 0 1 {name=l_MLSIN_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1380 0 0 {name=MLSIN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {drives the wide sampling switch, opens it fast at LS turn-off} 1420 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1570 0 1 {name=l_MLSIP_D sig_type=std_logic lab=ls_late}
C {lab_pin.sym} 80 1540 0 0 {name=l_MLSIP_G sig_type=std_logic lab=ls_late_b}
C {lab_pin.sym} 120 1510 0 1 {name=l_MLSIP_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 1540 0 1 {name=l_MLSIP_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1540 0 0 {name=MLSIP w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {sampling switch gate} 160 1580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1570 0 1 {name=l_MP1_D sig_type=std_logic lab=od}
C {lab_pin.sym} 500 1540 0 0 {name=l_MP1_G sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 540 1510 0 1 {name=l_MP1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 1540 0 1 {name=l_MP1_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1540 0 0 {name=MP1 w=10u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {PMOS pair: gate inputs, so the sense resistors do not divide the signal} 580 1580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1570 0 1 {name=l_MP2_D sig_type=std_logic lab=o1}
C {lab_pin.sym} 920 1540 0 0 {name=l_MP2_G sig_type=std_logic lab=ref}
C {lab_pin.sym} 960 1510 0 1 {name=l_MP2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 960 1540 0 1 {name=l_MP2_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1540 0 0 {name=MP2 w=10u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {matches MP1} 1000 1580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1510 0 1 {name=l_MN1_D sig_type=std_logic lab=od}
C {lab_pin.sym} 1340 1540 0 0 {name=l_MN1_G sig_type=std_logic lab=od}
C {lab_pin.sym} 1380 1570 0 1 {name=l_MN1_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 1540 0 1 {name=l_MN1_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1540 0 0 {name=MN1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos}
T {mirror load, small drain on o1} 1420 1580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1670 0 1 {name=l_MN2_D sig_type=std_logic lab=o1}
C {lab_pin.sym} 80 1700 0 0 {name=l_MN2_G sig_type=std_logic lab=od}
C {lab_pin.sym} 120 1730 0 1 {name=l_MN2_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 1700 0 1 {name=l_MN2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1700 0 0 {name=MN2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos}
T {matches MN1} 160 1740 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1670 0 1 {name=l_MHOLD_D sig_type=std_logic lab=o1}
C {lab_pin.sym} 500 1700 0 0 {name=l_MHOLD_G sig_type=std_logic lab=ls_late_b}
C {lab_pin.sym} 540 1730 0 1 {name=l_MHOLD_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 1700 0 1 {name=l_MHOLD_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1700 0 0 {name=MHOLD w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {holds o1 low until the blanking time is over} 580 1740 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1670 0 1 {name=l_MO1N_D sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 920 1700 0 0 {name=l_MO1N_G sig_type=std_logic lab=o1}
C {lab_pin.sym} 960 1730 0 1 {name=l_MO1N_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 1700 0 1 {name=l_MO1N_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1700 0 0 {name=MO1N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {low trip point, o1 rises from near ground} 1000 1740 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1730 0 1 {name=l_MO1P_D sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 1340 1700 0 0 {name=l_MO1P_G sig_type=std_logic lab=o1}
C {lab_pin.sym} 1380 1670 0 1 {name=l_MO1P_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 1700 0 1 {name=l_MO1P_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1700 0 0 {name=MO1P w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {low trip point} 1420 1740 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1830 0 1 {name=l_MBD1N_D sig_type=std_logic lab=ls_late_b}
C {lab_pin.sym} 80 1860 0 0 {name=l_MBD1N_G sig_type=std_logic lab=LS_ON}
C {lab_pin.sym} 120 1890 0 1 {name=l_MBD1N_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 1860 0 1 {name=l_MBD1N_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1860 0 0 {name=MBD1N w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {weak stage of the blanking delay} 160 1900 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1890 0 1 {name=l_MBD1P_D sig_type=std_logic lab=ls_late_b}
C {lab_pin.sym} 500 1860 0 0 {name=l_MBD1P_G sig_type=std_logic lab=LS_ON}
C {lab_pin.sym} 540 1830 0 1 {name=l_MBD1P_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 1860 0 1 {name=l_MBD1P_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1860 0 0 {name=MBD1P w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {strong, so sampling stops at once at LS turn-off} 580 1900 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 1830 0 1 {name=l_CBD_c0 sig_type=std_logic lab=ls_late_b}
C {lab_pin.sym} 940 1890 0 1 {name=l_CBD_c1 sig_type=std_logic lab=AGND}
C {sg13g2_pr/cap_cmim.sym} 940 1860 0 0 {name=CBD w=5u l=5u m=1 model=cap_cmim}
T {40 fF blanking delay} 1000 1900 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1830 0 1 {name=l_MNRA_D sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1340 1860 0 0 {name=l_MNRA_G sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 1380 1890 0 1 {name=l_MNRA_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 1860 0 1 {name=l_MNRA_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1860 0 0 {name=MNRA w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {output NOR: trip and blanking over} 1420 1900 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1990 0 1 {name=l_MNRB_D sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 80 2020 0 0 {name=l_MNRB_G sig_type=std_logic lab=ls_late_b}
C {lab_pin.sym} 120 2050 0 1 {name=l_MNRB_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 2020 0 1 {name=l_MNRB_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2020 0 0 {name=MNRB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {output NOR} 160 2060 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 2050 0 1 {name=l_MPRA_D sig_type=std_logic lab=nor_x}
C {lab_pin.sym} 500 2020 0 0 {name=l_MPRA_G sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 540 1990 0 1 {name=l_MPRA_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 2020 0 1 {name=l_MPRA_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2020 0 0 {name=MPRA w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {drives the ZCD latch} 580 2060 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 2050 0 1 {name=l_MPRB_D sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 920 2020 0 0 {name=l_MPRB_G sig_type=std_logic lab=ls_late_b}
C {lab_pin.sym} 960 1990 0 1 {name=l_MPRB_S sig_type=std_logic lab=nor_x}
C {lab_pin.sym} 960 2020 0 1 {name=l_MPRB_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 2020 0 0 {name=MPRB w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {drives the ZCD latch} 1000 2060 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 1990 0 1 {name=l_Cwire_sense_p sig_type=std_logic lab=sense}
C {lab_pin.sym} 1360 2050 0 1 {name=l_Cwire_sense_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 2020 0 0 {name=Cwire_sense value=20f m=1}
T {estimated wire load} 1420 2060 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 2150 0 1 {name=l_Cwire_sense_top_p sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 100 2210 0 1 {name=l_Cwire_sense_top_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 2180 0 0 {name=Cwire_sense_top value=10f m=1}
T {estimated wire load} 160 2220 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 2150 0 1 {name=l_Cwire_ref_p sig_type=std_logic lab=ref}
C {lab_pin.sym} 520 2210 0 1 {name=l_Cwire_ref_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 2180 0 0 {name=Cwire_ref value=10f m=1}
T {estimated wire load} 580 2220 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 2150 0 1 {name=l_Cwire_o1_p sig_type=std_logic lab=o1}
C {lab_pin.sym} 940 2210 0 1 {name=l_Cwire_o1_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 940 2180 0 0 {name=Cwire_o1 value=5f m=1}
T {estimated wire load} 1000 2220 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 2150 0 1 {name=l_Cwire_TRIP_p sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1360 2210 0 1 {name=l_Cwire_TRIP_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 2180 0 0 {name=Cwire_TRIP value=5f m=1}
T {estimated wire load} 1420 2220 0 0 0.2 0.2 {layer=8}
