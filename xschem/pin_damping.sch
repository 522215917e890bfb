v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pin_damping} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_AVDD lab=AVDD}
C {iopin.sym} 120 -60 0 0 {name=p_AGND lab=AGND}
C {iopin.sym} 240 -60 0 0 {name=p_DVDD lab=DVDD}
C {iopin.sym} 360 -60 0 0 {name=p_PGND lab=PGND}
C {iopin.sym} 480 -60 0 0 {name=p_VOUT lab=VOUT}
C {iopin.sym} 600 -60 0 0 {name=p_VSENSE lab=VSENSE}
C {lab_pin.sym} 100 70 0 1 {name=l_RAV_P sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 100 130 0 1 {name=l_RAV_M sig_type=std_logic lab=av_d}
C {sg13g2_pr/rsil.sym} 100 100 0 0 {name=RAV w=25u l=10u b=0 m=1 model=rsil body=AGND}
T {3 ohm, near sqrt(2 nH / 200 pF) of the AVDD and AGND bond loop} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 70 0 1 {name=l_CAV_c0 sig_type=std_logic lab=av_d}
C {lab_pin.sym} 520 130 0 1 {name=l_CAV_c1 sig_type=std_logic lab=AGND}
C {sg13g2_pr/cap_cmim.sym} 520 100 0 0 {name=CAV w=365u l=365u m=1 model=cap_cmim}
T {200 pF, holds AVDD through the gate-timing edges} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 70 0 1 {name=l_RDV_P sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 940 130 0 1 {name=l_RDV_M sig_type=std_logic lab=dv_d}
C {sg13g2_pr/rsil.sym} 940 100 0 0 {name=RDV w=25u l=10u b=0 m=1 model=rsil body=AGND}
T {3 ohm, near sqrt(2 nH / 100 pF) of the DVDD and AGND bond loop} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 70 0 1 {name=l_CDV_c0 sig_type=std_logic lab=dv_d}
C {lab_pin.sym} 1360 130 0 1 {name=l_CDV_c1 sig_type=std_logic lab=AGND}
C {sg13g2_pr/cap_cmim.sym} 1360 100 0 0 {name=CDV w=258u l=258u m=1 model=cap_cmim}
T {100 pF for the logic and the level shifters} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 230 0 1 {name=l_RGT_P sig_type=std_logic lab=AGND}
C {lab_pin.sym} 100 290 0 1 {name=l_RGT_M sig_type=std_logic lab=gt_d}
C {sg13g2_pr/rsil.sym} 100 260 0 0 {name=RGT w=25u l=10u b=0 m=1 model=rsil body=AGND}
T {3 ohm, damps the AGND bond against PGND} 160 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 520 230 0 1 {name=l_CGT_c0 sig_type=std_logic lab=gt_d}
C {lab_pin.sym} 520 290 0 1 {name=l_CGT_c1 sig_type=std_logic lab=PGND}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=CGT w=258u l=258u m=1 model=cap_cmim}
T {100 pF} 580 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 230 0 1 {name=l_RSN_P sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 940 290 0 1 {name=l_RSN_M sig_type=std_logic lab=VSENSE}
C {sg13g2_pr/rsil.sym} 940 260 0 0 {name=RSN w=2u l=28u b=0 m=1 model=rsil body=AGND}
T {100 ohm, damps the sense bond; R1 and R3 are 100 ohm shorter for it} 1000 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 230 0 1 {name=l_Cwire_VOUT_p sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1360 290 0 1 {name=l_Cwire_VOUT_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 260 0 0 {name=Cwire_VOUT value=5f m=1}
T {estimated wire load} 1420 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 100 390 0 1 {name=l_Cwire_VSENSE_p sig_type=std_logic lab=VSENSE}
C {lab_pin.sym} 100 450 0 1 {name=l_Cwire_VSENSE_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 100 420 0 0 {name=Cwire_VSENSE value=5f m=1}
T {estimated wire load} 160 460 0 0 0.2 0.2 {layer=8}
