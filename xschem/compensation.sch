v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {compensation} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_AVDD lab=AVDD}
C {iopin.sym} 120 -60 0 0 {name=p_AGND lab=AGND}
C {iopin.sym} 240 -60 0 0 {name=p_VOUT lab=VOUT}
C {iopin.sym} 360 -60 0 0 {name=p_FB lab=FB}
C {iopin.sym} 480 -60 0 0 {name=p_VC lab=VC}
C {iopin.sym} 600 -60 0 0 {name=p_DCM lab=DCM}
C {lab_pin.sym} 100 70 0 1 {name=l_R3_P sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 100 130 0 1 {name=l_R3_M sig_type=std_logic lab=N3}
C {sg13g2_pr/rsil.sym} 100 100 0 0 {name=R3 w=1u l=275.0u b=3 m=1 model=rsil body=AGND}
T {7.76 kohm with the 100 ohm sense resistor, pole near 8 MHz with C3} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 70 0 1 {name=l_C3_c0 sig_type=std_logic lab=N3}
C {lab_pin.sym} 520 130 0 1 {name=l_C3_c1 sig_type=std_logic lab=FB}
C {sg13g2_pr/cap_cmim.sym} 520 100 0 0 {name=C3 w=41.3u l=41.3u m=1 model=cap_cmim}
T {2.56 pF, zero near 1.3 MHz with R1 + R3} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 70 0 1 {name=l_R2_P sig_type=std_logic lab=FB}
C {lab_pin.sym} 940 130 0 1 {name=l_R2_M sig_type=std_logic lab=N2A}
C {sg13g2_pr/rsil.sym} 940 100 0 0 {name=R2 w=1u l=296.7u b=9 m=1 model=rsil body=AGND}
T {21 kohm with the switch, zero near 1.3 MHz with C1} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 70 0 1 {name=l_R2X_P sig_type=std_logic lab=N2A}
C {lab_pin.sym} 1360 130 0 1 {name=l_R2X_M sig_type=std_logic lab=N2B}
C {sg13g2_pr/rsil.sym} 1360 100 0 0 {name=R2X w=0.5u l=335.8u b=24 m=1 model=rsil body=AGND}
T {115.5 kohm added in the dcm setting, first zero near 0.2 MHz} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 230 0 1 {name=l_C1_c0 sig_type=std_logic lab=N2B}
C {lab_pin.sym} 100 290 0 1 {name=l_C1_c1 sig_type=std_logic lab=VC}
C {sg13g2_pr/cap_cmim.sym} 100 260 0 0 {name=C1 w=62.3u l=62.3u m=1 model=cap_cmim}
T {5.8 pF} 160 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 230 0 1 {name=l_C2_c0 sig_type=std_logic lab=FB}
C {lab_pin.sym} 520 290 0 1 {name=l_C2_c1 sig_type=std_logic lab=VC}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=C2 w=14.1u l=14.1u m=1 model=cap_cmim}
T {0.3 pF, pole near 25 MHz with R2} 580 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 230 0 1 {name=l_MSW_D sig_type=std_logic lab=N2A}
C {lab_pin.sym} 920 260 0 0 {name=l_MSW_G sig_type=std_logic lab=DCMB}
C {lab_pin.sym} 960 290 0 1 {name=l_MSW_S sig_type=std_logic lab=N2B}
C {lab_pin.sym} 960 260 0 1 {name=l_MSW_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 260 0 0 {name=MSW w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {about 350 ohm at 0.6 V, 1.7% of R2; both ends sit at the FB voltage} 1000 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 290 0 1 {name=l_MI1_D sig_type=std_logic lab=DCMB}
C {lab_pin.sym} 1340 260 0 0 {name=l_MI1_G sig_type=std_logic lab=DCM}
C {lab_pin.sym} 1380 230 0 1 {name=l_MI1_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 260 0 1 {name=l_MI1_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 260 0 0 {name=MI1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {DCM inverter} 1420 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 390 0 1 {name=l_MI2_D sig_type=std_logic lab=DCMB}
C {lab_pin.sym} 80 420 0 0 {name=l_MI2_G sig_type=std_logic lab=DCM}
C {lab_pin.sym} 120 450 0 1 {name=l_MI2_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 420 0 1 {name=l_MI2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 420 0 0 {name=MI2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {DCM inverter} 160 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 390 0 1 {name=l_Cwire_FB_p sig_type=std_logic lab=FB}
C {lab_pin.sym} 520 450 0 1 {name=l_Cwire_FB_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 420 0 0 {name=Cwire_FB value=10f m=1}
T {estimated wire load} 580 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 390 0 1 {name=l_Cwire_VC_p sig_type=std_logic lab=VC}
C {lab_pin.sym} 940 450 0 1 {name=l_Cwire_VC_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 940 420 0 0 {name=Cwire_VC value=10f m=1}
T {estimated wire load} 1000 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 390 0 1 {name=l_Cwire_N2A_p sig_type=std_logic lab=N2A}
C {lab_pin.sym} 1360 450 0 1 {name=l_Cwire_N2A_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 420 0 0 {name=Cwire_N2A value=5f m=1}
T {estimated wire load} 1420 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 550 0 1 {name=l_Cwire_N2B_p sig_type=std_logic lab=N2B}
C {lab_pin.sym} 100 610 0 1 {name=l_Cwire_N2B_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 580 0 0 {name=Cwire_N2B value=5f m=1}
T {estimated wire load} 160 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 550 0 1 {name=l_Cwire_N3_p sig_type=std_logic lab=N3}
C {lab_pin.sym} 520 610 0 1 {name=l_Cwire_N3_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 520 580 0 0 {name=Cwire_N3 value=5f m=1}
T {estimated wire load} 580 620 0 0 0.2 0.2 {layer=8}
