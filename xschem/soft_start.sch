v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {soft_start} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_AVDD lab=AVDD}
C {iopin.sym} 120 -60 0 0 {name=p_AGND lab=AGND}
C {iopin.sym} 240 -60 0 0 {name=p_RUN lab=RUN}
C {iopin.sym} 360 -60 0 0 {name=p_IB lab=IB}
C {iopin.sym} 480 -60 0 0 {name=p_SS lab=SS}
C {iopin.sym} 600 -60 0 0 {name=p_VREF lab=VREF}
C {lab_pin.sym} 120 130 0 1 {name=l_MP0_D sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 100 0 0 {name=l_MP0_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 70 0 1 {name=l_MP0_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 100 0 1 {name=l_MP0_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MP0 w=10u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {10 uA diode} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 130 0 1 {name=l_MP1_D sig_type=std_logic lab=SS}
C {lab_pin.sym} 500 100 0 0 {name=l_MP1_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 540 70 0 1 {name=l_MP1_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 100 0 1 {name=l_MP1_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=MP1 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos}
T {0.5 uA for the last part of the ramp, so about 20 mA charges the output capacitor once the soft start has handed over, and SS clears VREF by over 100 mV within 3 us} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 70 0 1 {name=l_CSS_c0 sig_type=std_logic lab=SS}
C {lab_pin.sym} 940 130 0 1 {name=l_CSS_c1 sig_type=std_logic lab=AGND}
C {sg13g2_pr/cap_cmim.sym} 940 100 0 0 {name=CSS w=57.7u l=57.7u m=1 model=cap_cmim}
T {5 pF, 3.5 uA while SS is well under VREF} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 130 0 1 {name=l_MI1_D sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1340 100 0 0 {name=l_MI1_G sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1380 70 0 1 {name=l_MI1_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 100 0 1 {name=l_MI1_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=MI1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {RUN inverter} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 230 0 1 {name=l_MI2_D sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 80 260 0 0 {name=l_MI2_G sig_type=std_logic lab=RUN}
C {lab_pin.sym} 120 290 0 1 {name=l_MI2_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 120 260 0 1 {name=l_MI2_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 260 0 0 {name=MI2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {RUN inverter} 160 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 230 0 1 {name=l_MRS_D sig_type=std_logic lab=SS}
C {lab_pin.sym} 500 260 0 0 {name=l_MRS_G sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 540 290 0 1 {name=l_MRS_S sig_type=std_logic lab=AGND}
C {lab_pin.sym} 540 260 0 1 {name=l_MRS_B sig_type=std_logic lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=MRS w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {empties 5 pF from 3 V in about 10 ns and sinks the 2 uA while held} 580 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 230 0 1 {name=l_Cwire_SS_p sig_type=std_logic lab=SS}
C {lab_pin.sym} 940 290 0 1 {name=l_Cwire_SS_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 940 260 0 0 {name=Cwire_SS value=10f m=1}
T {estimated wire load} 1000 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1360 230 0 1 {name=l_Cwire_IB_p sig_type=std_logic lab=IB}
C {lab_pin.sym} 1360 290 0 1 {name=l_Cwire_IB_m sig_type=std_logic lab=AGND}
C {devices/capa.sym} 1360 260 0 0 {name=Cwire_IB value=10f m=1}
T {estimated wire load} 1420 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 390 0 1 {name=l_MPT_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 80 420 0 0 {name=l_MPT_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 450 0 1 {name=l_MPT_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 420 0 1 {name=l_MPT_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 420 0 0 {name=MPT w=3u l=2u ng=1 m=1 model=sg13_hv_pmos}
T {3 uA for the fast part of the ramp, 0.3 of MP0} 160 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 390 0 1 {name=l_MPA_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 420 0 0 {name=l_MPA_G sig_type=std_logic lab=SS}
C {lab_pin.sym} 540 450 0 1 {name=l_MPA_D sig_type=std_logic lab=SS}
C {lab_pin.sym} 540 420 0 1 {name=l_MPA_B sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 420 0 0 {name=MPA w=10u l=1u ng=1 m=1 model=sg13_hv_pmos}
T {steers the 3 uA into SS while SS is under VREF; an eighth of MPB, so the fast part ends below VREF and SS passes VREF at about 0.17 V/us} 580 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 390 0 1 {name=l_MPB_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 900 420 0 0 {name=l_MPB_G sig_type=std_logic lab=VREF}
C {lab_pin.sym} 940 450 0 1 {name=l_MPB_D sig_type=std_logic lab=AGND}
C {lab_pin.sym} 940 420 0 1 {name=l_MPB_B sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 420 0 0 {name=MPB w=80u l=1u ng=1 m=1 model=sg13_hv_pmos}
T {takes the 3 uA to AGND as SS nears VREF} 980 460 0 0 0.2 0.2 {layer=8}
