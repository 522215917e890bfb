v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_decap} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_PVIN lab=PVIN}
C {iopin.sym} 120 -60 0 0 {name=p_PGND lab=PGND}
C {lab_pin.sym} 100 70 0 1 {name=l_CDIRECT1_c0 sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 100 130 0 1 {name=l_CDIRECT1_c1 sig_type=std_logic lab=PGND}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CDIRECT1 w=365u l=365u m=1 model=cap_cmim}
T {200 pF} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 70 0 1 {name=l_CDIRECT2_c0 sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 520 130 0 1 {name=l_CDIRECT2_c1 sig_type=std_logic lab=PGND}
C {sg13g2_pr/cap_cmim.sym} 520 100 0 0 {name=CDIRECT2 w=365u l=365u m=1 model=cap_cmim}
T {200 pF} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 70 0 1 {name=l_RDAMP_P sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 940 130 0 1 {name=l_RDAMP_M sig_type=std_logic lab=damp}
C {sg13g2_pr/rsil.sym} 940 100 0 0 {name=RDAMP w=70u l=10u b=0 m=1 model=rsil body=PGND}
T {1.1 ohm, near sqrt(1.5 nH / 1 nF) of the supply loop} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 70 0 1 {name=l_CDAMP1_c0 sig_type=std_logic lab=damp}
C {lab_pin.sym} 1360 130 0 1 {name=l_CDAMP1_c1 sig_type=std_logic lab=PGND}
C {sg13g2_pr/cap_cmim.sym} 1360 100 0 0 {name=CDAMP1 w=365u l=365u m=1 model=cap_cmim}
T {200 pF behind the damping resistor} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 230 0 1 {name=l_CDAMP2_c0 sig_type=std_logic lab=damp}
C {lab_pin.sym} 100 290 0 1 {name=l_CDAMP2_c1 sig_type=std_logic lab=PGND}
C {sg13g2_pr/cap_cmim.sym} 100 260 0 0 {name=CDAMP2 w=365u l=365u m=1 model=cap_cmim}
T {200 pF behind the damping resistor} 160 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 230 0 1 {name=l_CDAMP3_c0 sig_type=std_logic lab=damp}
C {lab_pin.sym} 520 290 0 1 {name=l_CDAMP3_c1 sig_type=std_logic lab=PGND}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=CDAMP3 w=365u l=365u m=1 model=cap_cmim}
T {200 pF behind the damping resistor} 580 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 230 0 1 {name=l_MBULK_D sig_type=std_logic lab=PGND}
C {lab_pin.sym} 920 260 0 0 {name=l_MBULK_G sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 960 290 0 1 {name=l_MBULK_S sig_type=std_logic lab=PGND}
C {lab_pin.sym} 960 260 0 1 {name=l_MBULK_B sig_type=std_logic lab=PGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 260 0 0 {name=MBULK w=6800u l=10u ng=680 m=1 model=sg13_hv_nmos}
T {300 pF bulk gate capacitance} 1000 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 230 0 1 {name=l_Cwire_damp_p sig_type=std_logic lab=damp}
C {lab_pin.sym} 1360 290 0 1 {name=l_Cwire_damp_m sig_type=std_logic lab=PGND}
C {devices/capa.sym} 1360 260 0 0 {name=Cwire_damp value=20f m=1}
T {estimated wire load} 1420 300 0 0 0.2 0.2 {layer=8}
