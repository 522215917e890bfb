v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp_generator} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_AVDD lab=AVDD}
C {iopin.sym} 120 -60 0 0 {name=p_AGND lab=AGND}
C {iopin.sym} 240 -60 0 0 {name=p_CLK lab=CLK}
C {iopin.sym} 360 -60 0 0 {name=p_RUN lab=RUN}
C {iopin.sym} 480 -60 0 0 {name=p_IB lab=IB}
C {iopin.sym} 600 -60 0 0 {name=p_RAMP lab=RAMP}
C {iopin.sym} 720 -60 0 0 {name=p_VALLEY lab=VALLEY}
C {iopin.sym} 840 -60 0 0 {name=p_TOP lab=TOP}
C {lab_pin.sym} 120 130 0 1 {name=l_MP0_D sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 100 0 0 {name=l_MP0_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 70 0 1 {name=l_MP0_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 100 0 1 {name=l_MP0_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MP0 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {takes the 10 uA of IB, long L for the mirror ratio} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 130 0 1 {name=l_MPC_D sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 500 100 0 0 {name=l_MPC_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 540 70 0 1 {name=l_MPC_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 100 0 1 {name=l_MPC_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=MPC w=20u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {5x mirror, 50 uA charges 0.75 pF by 1 V in 15 ns} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 130 0 1 {name=l_MPR_D sig_type=std_logic lab=VALLEY}
C {lab_pin.sym} 920 100 0 0 {name=l_MPR_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 960 70 0 1 {name=l_MPR_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 100 0 1 {name=l_MPR_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 100 0 0 {name=MPR w=4u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {10 uA into the valley replica} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 70 0 1 {name=l_Cwire_IB_p sig_type=std_logic lab=IB}
C {lab_pin.sym} 1360 130 0 1 {name=l_Cwire_IB_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 100 0 0 {name=Cwire_IB value=5f m=1}
T {estimated wire load} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 230 0 1 {name=l_CR_c0 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 100 290 0 1 {name=l_CR_c1 sig_type=std_logic lab=VBOT}
C {sg13g2_pr/cap_cmim.sym} 100 260 0 0 {name=CR w=21u l=21u m=1 model=cap_cmim}
T {0.66 pF sets 1 V peak to peak with 50 uA over one 64 MHz period} 160 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 230 0 1 {name=l_MNB_D sig_type=std_logic lab=VBOT}
C {lab_pin.sym} 500 260 0 0 {name=l_MNB_G sig_type=std_logic lab=VBOT}
C {lab_pin.sym} 540 290 0 1 {name=l_MNB_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 260 0 1 {name=l_MNB_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=MNB w=25u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {diode at 50 uA sets the valley near 0.7 V} 580 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 230 0 1 {name=l_MNR_D sig_type=std_logic lab=VALLEY}
C {lab_pin.sym} 920 260 0 0 {name=l_MNR_G sig_type=std_logic lab=VALLEY}
C {lab_pin.sym} 960 290 0 1 {name=l_MNR_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 260 0 1 {name=l_MNR_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 260 0 0 {name=MNR w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {replica of MNB at one fifth of the size and current} 1000 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 230 0 1 {name=l_MRS_D sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1340 260 0 0 {name=l_MRS_G sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1380 290 0 1 {name=l_MRS_S sig_type=std_logic lab=VBOT}
C {lab_pin.sym} 1380 260 0 1 {name=l_MRS_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 260 0 0 {name=MRS w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {about 300 ohm, empties 0.66 pF within the 0.8 ns pulse} 1420 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 390 0 1 {name=l_CB_c0 sig_type=std_logic lab=VBOT}
C {lab_pin.sym} 100 450 0 1 {name=l_CB_c1 sig_type=std_logic lab=AGND}
C {sg13g2_pr/cap_cmim.sym} 100 420 0 0 {name=CB w=36.5u l=36.5u m=1 model=cap_cmim}
T {2 pF holds the gate kick of MRS to about 40 mV} 160 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 390 0 1 {name=l_Cwire_RAMP_p sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 520 450 0 1 {name=l_Cwire_RAMP_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 420 0 0 {name=Cwire_RAMP value=5f m=1}
T {estimated wire load} 580 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 390 0 1 {name=l_Cwire_VBOT_p sig_type=std_logic lab=VBOT}
C {lab_pin.sym} 940 450 0 1 {name=l_Cwire_VBOT_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 940 420 0 0 {name=Cwire_VBOT value=5f m=1}
T {estimated wire load} 1000 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 390 0 1 {name=l_Cwire_VALLEY_p sig_type=std_logic lab=VALLEY}
C {lab_pin.sym} 1360 450 0 1 {name=l_Cwire_VALLEY_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 420 0 0 {name=Cwire_VALLEY value=10f m=1}
T {estimated wire load} 1420 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 550 0 1 {name=l_I1n_D sig_type=std_logic lab=CLKB1}
C {lab_pin.sym} 80 580 0 0 {name=l_I1n_G sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 610 0 1 {name=l_I1n_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 580 0 1 {name=l_I1n_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 580 0 0 {name=I1n w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {first stage of the pulse delay} 160 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 610 0 1 {name=l_I1p_D sig_type=std_logic lab=CLKB1}
C {lab_pin.sym} 500 580 0 0 {name=l_I1p_G sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 550 0 1 {name=l_I1p_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 580 0 1 {name=l_I1p_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 580 0 0 {name=I1p w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {first stage of the pulse delay} 580 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 550 0 1 {name=l_I2n_D sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 920 580 0 0 {name=l_I2n_G sig_type=std_logic lab=CLKB1}
C {lab_pin.sym} 960 610 0 1 {name=l_I2n_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 580 0 1 {name=l_I2n_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 580 0 0 {name=I2n w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {weak stage, with CD sets the 0.8 ns pulse} 1000 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 610 0 1 {name=l_I2p_D sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 1340 580 0 0 {name=l_I2p_G sig_type=std_logic lab=CLKB1}
C {lab_pin.sym} 1380 550 0 1 {name=l_I2p_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 580 0 1 {name=l_I2p_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 580 0 0 {name=I2p w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {weak stage, with CD sets the 0.8 ns pulse} 1420 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 710 0 1 {name=l_CD_c0 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 100 770 0 1 {name=l_CD_c1 sig_type=std_logic lab=AGND}
C {sg13g2_pr/cap_cmim.sym} 100 740 0 0 {name=CD w=4.5u l=4.5u m=1 model=cap_cmim}
T {30 fF delay load} 160 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 710 0 1 {name=l_I3n_D sig_type=std_logic lab=CLKDB}
C {lab_pin.sym} 500 740 0 0 {name=l_I3n_G sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 540 770 0 1 {name=l_I3n_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 740 0 1 {name=l_I3n_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 740 0 0 {name=I3n w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {restores the delayed edge} 580 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 770 0 1 {name=l_I3p_D sig_type=std_logic lab=CLKDB}
C {lab_pin.sym} 920 740 0 0 {name=l_I3p_G sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 960 710 0 1 {name=l_I3p_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 740 0 1 {name=l_I3p_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 740 0 0 {name=I3p w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {restores the delayed edge} 1000 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 710 0 1 {name=l_N1na_D sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 1340 740 0 0 {name=l_N1na_G sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1380 770 0 1 {name=l_N1na_S sig_type=std_logic lab=N1_x}
C {lab_pin.sym} 1380 740 0 1 {name=l_N1na_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 740 0 0 {name=N1na w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {low for the pulse after CLK rises} 1420 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 870 0 1 {name=l_N1nb_D sig_type=std_logic lab=N1_x}
C {lab_pin.sym} 80 900 0 0 {name=l_N1nb_G sig_type=std_logic lab=CLKDB}
C {lab_pin.sym} 120 930 0 1 {name=l_N1nb_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 900 0 1 {name=l_N1nb_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=N1nb w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {low for the pulse after CLK rises} 160 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 930 0 1 {name=l_N1pa_D sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 500 900 0 0 {name=l_N1pa_G sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 870 0 1 {name=l_N1pa_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 900 0 1 {name=l_N1pa_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 900 0 0 {name=N1pa w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {low for the pulse after CLK rises} 580 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 930 0 1 {name=l_N1pb_D sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 920 900 0 0 {name=l_N1pb_G sig_type=std_logic lab=CLKDB}
C {lab_pin.sym} 960 870 0 1 {name=l_N1pb_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 900 0 1 {name=l_N1pb_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 900 0 0 {name=N1pb w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {low for the pulse after CLK rises} 1000 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 870 0 1 {name=l_N2na_D sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1340 900 0 0 {name=l_N2na_G sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 1380 930 0 1 {name=l_N2na_S sig_type=std_logic lab=N2_x}
C {lab_pin.sym} 1380 900 0 1 {name=l_N2na_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 900 0 0 {name=N2na w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {drives the reset switch gate, held high while RUN is low} 1420 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1030 0 1 {name=l_N2nb_D sig_type=std_logic lab=N2_x}
C {lab_pin.sym} 80 1060 0 0 {name=l_N2nb_G sig_type=std_logic lab=RUN}
C {lab_pin.sym} 120 1090 0 1 {name=l_N2nb_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 1060 0 1 {name=l_N2nb_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1060 0 0 {name=N2nb w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {drives the reset switch gate, held high while RUN is low} 160 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1090 0 1 {name=l_N2pa_D sig_type=std_logic lab=RESET}
C {lab_pin.sym} 500 1060 0 0 {name=l_N2pa_G sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 540 1030 0 1 {name=l_N2pa_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 1060 0 1 {name=l_N2pa_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1060 0 0 {name=N2pa w=8u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {drives the reset switch gate, held high while RUN is low} 580 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1090 0 1 {name=l_N2pb_D sig_type=std_logic lab=RESET}
C {lab_pin.sym} 920 1060 0 0 {name=l_N2pb_G sig_type=std_logic lab=RUN}
C {lab_pin.sym} 960 1030 0 1 {name=l_N2pb_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 1060 0 1 {name=l_N2pb_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1060 0 0 {name=N2pb w=8u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {drives the reset switch gate, held high while RUN is low} 1000 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 1030 0 1 {name=l_Cwire_CLK_p sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1360 1090 0 1 {name=l_Cwire_CLK_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 1060 0 0 {name=Cwire_CLK value=5f m=1}
T {estimated wire load} 1420 1100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 1190 0 1 {name=l_Cwire_RESET_p sig_type=std_logic lab=RESET}
C {lab_pin.sym} 100 1250 0 1 {name=l_Cwire_RESET_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 1220 0 0 {name=Cwire_RESET value=5f m=1}
T {estimated wire load} 160 1260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 1350 0 1 {name=l_MPK_D sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 80 1380 0 0 {name=l_MPK_G sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 120 1410 0 1 {name=l_MPK_S sig_type=std_logic lab=PK}
C {lab_pin.sym} 120 1380 0 1 {name=l_MPK_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1380 0 0 {name=MPK w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {peak follower, charges CPK in the last few hundred ps of each ramp} 160 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 1350 0 1 {name=l_CPK_c0 sig_type=std_logic lab=PK}
C {lab_pin.sym} 520 1410 0 1 {name=l_CPK_c1 sig_type=std_logic lab=AGND}
C {sg13g2_pr/cap_cmim.sym} 520 1380 0 0 {name=CPK w=26u l=26u m=1 model=cap_cmim}
T {1 pF holds the peak, 2 uA net bleed droops it about 30 mV a period} 580 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 1350 0 1 {name=l_MNK_D sig_type=std_logic lab=PK}
C {lab_pin.sym} 920 1380 0 0 {name=l_MNK_G sig_type=std_logic lab=VALLEY}
C {lab_pin.sym} 960 1410 0 1 {name=l_MNK_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 1380 0 1 {name=l_MNK_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1380 0 0 {name=MNK w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {4 uA sink, two fifths of the valley replica, half of it returned by MNT} 1000 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 1410 0 1 {name=l_MPT_D sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1340 1380 0 0 {name=l_MPT_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 1380 1350 0 1 {name=l_MPT_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 1380 0 1 {name=l_MPT_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1380 0 0 {name=MPT w=0.8u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {2 uA, one fifth of MP0, through RTOP and MNT} 1420 1420 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 1510 0 1 {name=l_RTOP_P sig_type=std_logic lab=TOP}
C {lab_pin.sym} 100 1570 0 1 {name=l_RTOP_M sig_type=std_logic lab=TOPD}
C {sg13g2_pr/rppd.sym} 100 1540 0 0 {name=RTOP w=0.5u l=19u b=7 m=1 model=rppd body=AGND}
T {50 kohm, lifts TOP about 0.1 V so the clamp sits at or just above the ramp peak} 160 1580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 1510 0 1 {name=l_MNT_D sig_type=std_logic lab=TOPD}
C {lab_pin.sym} 500 1540 0 0 {name=l_MNT_G sig_type=std_logic lab=TOPD}
C {lab_pin.sym} 540 1570 0 1 {name=l_MNT_S sig_type=std_logic lab=PK}
C {lab_pin.sym} 540 1540 0 1 {name=l_MNT_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1540 0 0 {name=MNT w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {copy of MPK from PK, at 2 uA, so TOP undoes its gate-source drop and body effect} 580 1580 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 1510 0 1 {name=l_Cwire_TOP_p sig_type=std_logic lab=TOP}
C {lab_pin.sym} 940 1570 0 1 {name=l_Cwire_TOP_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 940 1540 0 0 {name=Cwire_TOP value=5f m=1}
T {estimated wire load} 1000 1580 0 0 0.2 0.2 {layer=8}
