v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback_divider} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_AGND lab=AGND}
C {iopin.sym} 120 -60 0 0 {name=p_VOUT lab=VOUT}
C {iopin.sym} 240 -60 0 0 {name=p_FB lab=FB}
C {iopin.sym} 360 -60 0 0 {name=p_LEG0 lab=LEG0}
C {iopin.sym} 480 -60 0 0 {name=p_LEG1 lab=LEG1}
C {iopin.sym} 600 -60 0 0 {name=p_LEG2 lab=LEG2}
C {lab_pin.sym} 100 70 0 1 {name=l_R1_P sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 100 130 0 1 {name=l_R1_M sig_type=std_logic lab=FB}
C {sg13g2_pr/rsil.sym} 100 100 0 0 {name=R1 w=1u l=358.5u b=15 m=1 model=rsil body=AGND}
T {40 kohm with the 100 ohm sense resistor, 15 uA at 1.2 V} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 70 0 1 {name=l_R10_P sig_type=std_logic lab=FB}
C {lab_pin.sym} 520 130 0 1 {name=l_R10_M sig_type=std_logic lab=S0}
C {sg13g2_pr/rsil.sym} 520 100 0 0 {name=R10 w=1u l=359.2u b=15 m=1 model=rsil body=AGND}
T {1.2 V leg, 40 kohm less the switch} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 70 0 1 {name=l_R11_P sig_type=std_logic lab=FB}
C {lab_pin.sym} 940 130 0 1 {name=l_R11_M sig_type=std_logic lab=S1}
C {sg13g2_pr/rsil.sym} 940 100 0 0 {name=R11 w=1u l=359.2u b=7 m=1 model=rsil body=AGND}
T {1.8 V leg, 20 kohm less the switch} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 70 0 1 {name=l_R12_P sig_type=std_logic lab=FB}
C {lab_pin.sym} 1360 130 0 1 {name=l_R12_M sig_type=std_logic lab=S2}
C {sg13g2_pr/rsil.sym} 1360 100 0 0 {name=R12 w=1u l=363.2u b=4 m=1 model=rsil body=AGND}
T {2.5 V leg, 12.63 kohm less the switch} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 230 0 1 {name=l_M10_D sig_type=std_logic lab=S0}
C {lab_pin.sym} 80 260 0 0 {name=l_M10_G sig_type=std_logic lab=LEG0}
C {lab_pin.sym} 120 290 0 1 {name=l_M10_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 260 0 1 {name=l_M10_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 260 0 0 {name=M10 w=50u l=0.45u ng=5 m=1 model=sg13_hv_nmos}
T {about 27 ohm, 0.07% of its leg} 160 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 230 0 1 {name=l_M11_D sig_type=std_logic lab=S1}
C {lab_pin.sym} 500 260 0 0 {name=l_M11_G sig_type=std_logic lab=LEG1}
C {lab_pin.sym} 540 290 0 1 {name=l_M11_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 260 0 1 {name=l_M11_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=M11 w=100u l=0.45u ng=10 m=1 model=sg13_hv_nmos}
T {about 14 ohm, 0.07% of its leg} 580 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 230 0 1 {name=l_M12_D sig_type=std_logic lab=S2}
C {lab_pin.sym} 920 260 0 0 {name=l_M12_G sig_type=std_logic lab=LEG2}
C {lab_pin.sym} 960 290 0 1 {name=l_M12_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 960 260 0 1 {name=l_M12_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 260 0 0 {name=M12 w=150u l=0.45u ng=15 m=1 model=sg13_hv_nmos}
T {about 9 ohm, 0.07% of its leg} 1000 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 230 0 1 {name=l_Cwire_FB_p sig_type=std_logic lab=FB}
C {lab_pin.sym} 1360 290 0 1 {name=l_Cwire_FB_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 260 0 0 {name=Cwire_FB value=10f m=1}
T {estimated wire load} 1420 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 390 0 1 {name=l_Cwire_VOUT_p sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 100 450 0 1 {name=l_Cwire_VOUT_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 420 0 0 {name=Cwire_VOUT value=10f m=1}
T {estimated wire load} 160 460 0 0 0.2 0.2 {layer=8}
