v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_up_static} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_DVDD lab=DVDD}
C {iopin.sym} 120 -60 0 0 {name=p_AVDD lab=AVDD}
C {iopin.sym} 240 -60 0 0 {name=p_AGND lab=AGND}
C {iopin.sym} 360 -60 0 0 {name=p_IN lab=IN}
C {iopin.sym} 480 -60 0 0 {name=p_OUT lab=OUT}
C {lab_pin.sym} 120 70 0 1 {name=l_MN1_D sig_type=std_logic lab=left}
C {lab_pin.sym} 80 100 0 0 {name=l_MN1_G sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 130 0 1 {name=l_MN1_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 100 0 1 {name=l_MN1_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MN1 w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos}
T {wins against MP1 at 1.08 V gate drive} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 70 0 1 {name=l_MN2_D sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 100 0 0 {name=l_MN2_G sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 540 130 0 1 {name=l_MN2_S sig_type=std_logic lab=IN}
C {lab_pin.sym} 540 100 0 1 {name=l_MN2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=MN2 w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos}
T {source-driven, discharges the load through the input's cell} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 130 0 1 {name=l_MP1_D sig_type=std_logic lab=left}
C {lab_pin.sym} 920 100 0 0 {name=l_MP1_G sig_type=std_logic lab=OUT}
C {lab_pin.sym} 960 70 0 1 {name=l_MP1_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 100 0 1 {name=l_MP1_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 100 0 0 {name=MP1 w=0.4u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {weak latch load} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 130 0 1 {name=l_MP2_D sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1340 100 0 0 {name=l_MP2_G sig_type=std_logic lab=left}
C {lab_pin.sym} 1380 70 0 1 {name=l_MP2_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 100 0 1 {name=l_MP2_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=MP2 w=0.4u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {as in level_up: wider loses the fight with MN2 at ss_cold} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 390 0 1 {name=l_Cwire_left_p sig_type=std_logic lab=left}
C {lab_pin.sym} 100 450 0 1 {name=l_Cwire_left_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 420 0 0 {name=Cwire_left value=2f m=1}
T {estimated wire load} 160 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 390 0 1 {name=l_Cwire_out_p sig_type=std_logic lab=OUT}
C {lab_pin.sym} 520 450 0 1 {name=l_Cwire_out_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 420 0 0 {name=Cwire_out value=2f m=1}
T {estimated wire load} 580 460 0 0 0.2 0.2 {layer=8}
