v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_down} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_AVDD lab=AVDD}
C {iopin.sym} 120 -60 0 0 {name=p_DVDD lab=DVDD}
C {iopin.sym} 240 -60 0 0 {name=p_AGND lab=AGND}
C {iopin.sym} 360 -60 0 0 {name=p_IN lab=IN}
C {iopin.sym} 480 -60 0 0 {name=p_OUT lab=OUT}
C {lab_pin.sym} 120 70 0 1 {name=l_M1N_D sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 100 0 0 {name=l_M1N_G sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 130 0 1 {name=l_M1N_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 100 0 1 {name=l_M1N_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M1N w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {input stage, threshold near DVDD/2} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 130 0 1 {name=l_M1P_D sig_type=std_logic lab=mid}
C {lab_pin.sym} 500 100 0 0 {name=l_M1P_G sig_type=std_logic lab=IN}
C {lab_pin.sym} 540 70 0 1 {name=l_M1P_S sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 540 100 0 1 {name=l_M1P_B sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=M1P w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {input stage, weak PMOS at 1.2 V} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 70 0 1 {name=l_M2N_D sig_type=std_logic lab=OUT}
C {lab_pin.sym} 920 100 0 0 {name=l_M2N_G sig_type=std_logic lab=mid}
C {lab_pin.sym} 960 130 0 1 {name=l_M2N_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 100 0 1 {name=l_M2N_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 100 0 0 {name=M2N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {drives one standard-cell input} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 130 0 1 {name=l_M2P_D sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1340 100 0 0 {name=l_M2P_G sig_type=std_logic lab=mid}
C {lab_pin.sym} 1380 70 0 1 {name=l_M2P_S sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1380 100 0 1 {name=l_M2P_B sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=M2P w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {drives one standard-cell input} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 230 0 1 {name=l_Cwire_mid_p sig_type=std_logic lab=mid}
C {lab_pin.sym} 100 290 0 1 {name=l_Cwire_mid_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 260 0 0 {name=Cwire_mid value=1f m=1}
T {estimated wire load} 160 300 0 0 0.2 0.2 {layer=8}
