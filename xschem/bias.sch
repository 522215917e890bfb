v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_AVDD lab=AVDD}
C {iopin.sym} 120 -60 0 0 {name=p_AGND lab=AGND}
C {iopin.sym} 240 -60 0 0 {name=p_IBIAS lab=IBIAS}
C {iopin.sym} 360 -60 0 0 {name=p_IB_EA lab=IB_EA}
C {iopin.sym} 480 -60 0 0 {name=p_IB_PWM lab=IB_PWM}
C {iopin.sym} 600 -60 0 0 {name=p_IB_ZCD lab=IB_ZCD}
C {iopin.sym} 720 -60 0 0 {name=p_IB_RAMP lab=IB_RAMP}
C {iopin.sym} 840 -60 0 0 {name=p_IB_LD lab=IB_LD}
C {iopin.sym} 960 -60 0 0 {name=p_IB_SS lab=IB_SS}
C {lab_pin.sym} 120 70 0 1 {name=l_M0_D sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 100 0 0 {name=l_M0_G sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 130 0 1 {name=l_M0_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 100 0 1 {name=l_M0_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M0 w=16u l=4u ng=2 m=1 model=sg13_hv_nmos}
T {0.2 V overdrive at 10 uA, long for output resistance} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 70 0 1 {name=l_MEA_D sig_type=std_logic lab=IB_EA}
C {lab_pin.sym} 500 100 0 0 {name=l_MEA_G sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 130 0 1 {name=l_MEA_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 100 0 1 {name=l_MEA_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=MEA w=16u l=4u ng=2 m=1 model=sg13_hv_nmos}
T {1:1 copy of M0, 0.9% sigma} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 70 0 1 {name=l_MPWM_D sig_type=std_logic lab=IB_PWM}
C {lab_pin.sym} 920 100 0 0 {name=l_MPWM_G sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 960 130 0 1 {name=l_MPWM_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 100 0 1 {name=l_MPWM_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 100 0 0 {name=MPWM w=16u l=4u ng=2 m=1 model=sg13_hv_nmos}
T {1:1 copy of M0} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 70 0 1 {name=l_MZCD_D sig_type=std_logic lab=IB_ZCD}
C {lab_pin.sym} 1340 100 0 0 {name=l_MZCD_G sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1380 130 0 1 {name=l_MZCD_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1380 100 0 1 {name=l_MZCD_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 100 0 0 {name=MZCD w=16u l=4u ng=2 m=1 model=sg13_hv_nmos}
T {1:1 copy of M0} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 230 0 1 {name=l_MRAMP_D sig_type=std_logic lab=IB_RAMP}
C {lab_pin.sym} 80 260 0 0 {name=l_MRAMP_G sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 290 0 1 {name=l_MRAMP_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 260 0 1 {name=l_MRAMP_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 260 0 0 {name=MRAMP w=16u l=4u ng=2 m=1 model=sg13_hv_nmos}
T {1:1 copy of M0} 160 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 230 0 1 {name=l_MLD_D sig_type=std_logic lab=IB_LD}
C {lab_pin.sym} 500 260 0 0 {name=l_MLD_G sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 290 0 1 {name=l_MLD_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 260 0 1 {name=l_MLD_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=MLD w=16u l=4u ng=2 m=1 model=sg13_hv_nmos}
T {1:1 copy of M0} 580 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 230 0 1 {name=l_MSS_D sig_type=std_logic lab=IB_SS}
C {lab_pin.sym} 920 260 0 0 {name=l_MSS_G sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 960 290 0 1 {name=l_MSS_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 260 0 1 {name=l_MSS_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 260 0 0 {name=MSS w=16u l=4u ng=2 m=1 model=sg13_hv_nmos}
T {1:1 copy of M0} 1000 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 230 0 1 {name=l_Cwire_IBIAS_p sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1360 290 0 1 {name=l_Cwire_IBIAS_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 260 0 0 {name=Cwire_IBIAS value=20f m=1}
T {estimated wire load} 1420 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 390 0 1 {name=l_Cwire_IB_EA_p sig_type=std_logic lab=IB_EA}
C {lab_pin.sym} 100 450 0 1 {name=l_Cwire_IB_EA_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 420 0 0 {name=Cwire_IB_EA value=10f m=1}
T {estimated wire load} 160 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 390 0 1 {name=l_Cwire_IB_PWM_p sig_type=std_logic lab=IB_PWM}
C {lab_pin.sym} 520 450 0 1 {name=l_Cwire_IB_PWM_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 420 0 0 {name=Cwire_IB_PWM value=10f m=1}
T {estimated wire load} 580 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 390 0 1 {name=l_Cwire_IB_ZCD_p sig_type=std_logic lab=IB_ZCD}
C {lab_pin.sym} 940 450 0 1 {name=l_Cwire_IB_ZCD_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 940 420 0 0 {name=Cwire_IB_ZCD value=10f m=1}
T {estimated wire load} 1000 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 390 0 1 {name=l_Cwire_IB_RAMP_p sig_type=std_logic lab=IB_RAMP}
C {lab_pin.sym} 1360 450 0 1 {name=l_Cwire_IB_RAMP_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 420 0 0 {name=Cwire_IB_RAMP value=10f m=1}
T {estimated wire load} 1420 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 550 0 1 {name=l_Cwire_IB_LD_p sig_type=std_logic lab=IB_LD}
C {lab_pin.sym} 100 610 0 1 {name=l_Cwire_IB_LD_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 580 0 0 {name=Cwire_IB_LD value=10f m=1}
T {estimated wire load} 160 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 550 0 1 {name=l_Cwire_IB_SS_p sig_type=std_logic lab=IB_SS}
C {lab_pin.sym} 520 610 0 1 {name=l_Cwire_IB_SS_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 580 0 0 {name=Cwire_IB_SS value=10f m=1}
T {estimated wire load} 580 620 0 0 0.2 0.2 {layer=8}
