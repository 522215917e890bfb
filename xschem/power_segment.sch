v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power_segment} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p_PVIN lab=PVIN}
C {iopin.sym} 120 -60 0 0 {name=p_PGND lab=PGND}
C {iopin.sym} 240 -60 0 0 {name=p_LX lab=LX}
C {iopin.sym} 360 -60 0 0 {name=p_HS_ON lab=HS_ON}
C {iopin.sym} 480 -60 0 0 {name=p_LS_ON lab=LS_ON}
C {iopin.sym} 600 -60 0 0 {name=p_EN lab=EN}
C {lab_pin.sym} 120 130 0 1 {name=l_MHS_D sig_type=std_logic lab=LX}
C {lab_pin.sym} 80 100 0 0 {name=l_MHS_G sig_type=std_logic lab=hs_gate}
C {lab_pin.sym} 120 70 0 1 {name=l_MHS_S sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 120 100 0 1 {name=l_MHS_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MHS w=980u l=0.4u ng=100 m=1 model=sg13_hv_pmos}
T {4.8 ohm at 3.3 V drive, 9.8 um fingers} 160 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 70 0 1 {name=l_MLS_D sig_type=std_logic lab=LX}
C {lab_pin.sym} 500 100 0 0 {name=l_MLS_G sig_type=std_logic lab=ls_gate}
C {lab_pin.sym} 540 130 0 1 {name=l_MLS_S sig_type=std_logic lab=PGND}
C {lab_pin.sym} 540 100 0 1 {name=l_MLS_B sig_type=std_logic lab=PGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=MLS w=360u l=0.45u ng=40 m=1 model=sg13_hv_nmos}
T {4.0 ohm at 3.3 V drive, 9 um fingers} 580 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 70 0 1 {name=l_MHGNA_D sig_type=std_logic lab=hs_1}
C {lab_pin.sym} 920 100 0 0 {name=l_MHGNA_G sig_type=std_logic lab=HS_ON}
C {lab_pin.sym} 960 130 0 1 {name=l_MHGNA_S sig_type=std_logic lab=HG_stack}
C {lab_pin.sym} 960 100 0 1 {name=l_MHGNA_B sig_type=std_logic lab=PGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 100 0 0 {name=MHGNA w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {enable gate, light load on HS_ON} 1000 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 70 0 1 {name=l_MHGNB_D sig_type=std_logic lab=HG_stack}
C {lab_pin.sym} 1340 100 0 0 {name=l_MHGNB_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 1380 130 0 1 {name=l_MHGNB_S sig_type=std_logic lab=PGND}
C {lab_pin.sym} 1380 100 0 1 {name=l_MHGNB_B sig_type=std_logic lab=PGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 100 0 0 {name=MHGNB w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {enable gate, light load on HS_ON} 1420 140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 290 0 1 {name=l_MHGPA_D sig_type=std_logic lab=hs_1}
C {lab_pin.sym} 80 260 0 0 {name=l_MHGPA_G sig_type=std_logic lab=HS_ON}
C {lab_pin.sym} 120 230 0 1 {name=l_MHGPA_S sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 120 260 0 1 {name=l_MHGPA_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 260 0 0 {name=MHGPA w=1.2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {enable gate, light load on HS_ON} 160 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 290 0 1 {name=l_MHGPB_D sig_type=std_logic lab=hs_1}
C {lab_pin.sym} 500 260 0 0 {name=l_MHGPB_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 230 0 1 {name=l_MHGPB_S sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 540 260 0 1 {name=l_MHGPB_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=MHGPB w=1.2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {enable gate, light load on HS_ON} 580 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 230 0 1 {name=l_MH1N_D sig_type=std_logic lab=hs_2}
C {lab_pin.sym} 920 260 0 0 {name=l_MH1N_G sig_type=std_logic lab=hs_1}
C {lab_pin.sym} 960 290 0 1 {name=l_MH1N_S sig_type=std_logic lab=PGND}
C {lab_pin.sym} 960 260 0 1 {name=l_MH1N_B sig_type=std_logic lab=PGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 260 0 0 {name=MH1N w=0.8u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {taper x4} 1000 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 290 0 1 {name=l_MH1P_D sig_type=std_logic lab=hs_2}
C {lab_pin.sym} 1340 260 0 0 {name=l_MH1P_G sig_type=std_logic lab=hs_1}
C {lab_pin.sym} 1380 230 0 1 {name=l_MH1P_S sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 1380 260 0 1 {name=l_MH1P_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 260 0 0 {name=MH1P w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {taper x4} 1420 300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 390 0 1 {name=l_MH2N_D sig_type=std_logic lab=hs_3}
C {lab_pin.sym} 80 420 0 0 {name=l_MH2N_G sig_type=std_logic lab=hs_2}
C {lab_pin.sym} 120 450 0 1 {name=l_MH2N_S sig_type=std_logic lab=PGND}
C {lab_pin.sym} 120 420 0 1 {name=l_MH2N_B sig_type=std_logic lab=PGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 420 0 0 {name=MH2N w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {taper x4} 160 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 450 0 1 {name=l_MH2P_D sig_type=std_logic lab=hs_3}
C {lab_pin.sym} 500 420 0 0 {name=l_MH2P_G sig_type=std_logic lab=hs_2}
C {lab_pin.sym} 540 390 0 1 {name=l_MH2P_S sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 540 420 0 1 {name=l_MH2P_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 420 0 0 {name=MH2P w=7.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {taper x4} 580 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 390 0 1 {name=l_MH3N_D sig_type=std_logic lab=hs_4}
C {lab_pin.sym} 920 420 0 0 {name=l_MH3N_G sig_type=std_logic lab=hs_3}
C {lab_pin.sym} 960 450 0 1 {name=l_MH3N_S sig_type=std_logic lab=PGND}
C {lab_pin.sym} 960 420 0 1 {name=l_MH3N_B sig_type=std_logic lab=PGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 420 0 0 {name=MH3N w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos}
T {taper x4} 1000 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 450 0 1 {name=l_MH3P_D sig_type=std_logic lab=hs_4}
C {lab_pin.sym} 1340 420 0 0 {name=l_MH3P_G sig_type=std_logic lab=hs_3}
C {lab_pin.sym} 1380 390 0 1 {name=l_MH3P_S sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 1380 420 0 1 {name=l_MH3P_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 420 0 0 {name=MH3P w=25u l=0.4u ng=2 m=1 model=sg13_hv_pmos}
T {taper x4} 1420 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 550 0 1 {name=l_MH4N_D sig_type=std_logic lab=hs_gate}
C {lab_pin.sym} 80 580 0 0 {name=l_MH4N_G sig_type=std_logic lab=hs_4}
C {lab_pin.sym} 120 610 0 1 {name=l_MH4N_S sig_type=std_logic lab=PGND}
C {lab_pin.sym} 120 580 0 1 {name=l_MH4N_B sig_type=std_logic lab=PGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 580 0 0 {name=MH4N w=40u l=0.45u ng=8 m=1 model=sg13_hv_nmos}
T {last stage, HS gate edge near 0.2 ns} 160 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 610 0 1 {name=l_MH4P_D sig_type=std_logic lab=hs_gate}
C {lab_pin.sym} 500 580 0 0 {name=l_MH4P_G sig_type=std_logic lab=hs_4}
C {lab_pin.sym} 540 550 0 1 {name=l_MH4P_S sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 540 580 0 1 {name=l_MH4P_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 580 0 0 {name=MH4P w=100u l=0.4u ng=8 m=1 model=sg13_hv_pmos}
T {last stage, HS gate edge near 0.2 ns} 580 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 550 0 1 {name=l_MLGNA_D sig_type=std_logic lab=ls_1}
C {lab_pin.sym} 920 580 0 0 {name=l_MLGNA_G sig_type=std_logic lab=LS_ON}
C {lab_pin.sym} 960 610 0 1 {name=l_MLGNA_S sig_type=std_logic lab=LG_stack}
C {lab_pin.sym} 960 580 0 1 {name=l_MLGNA_B sig_type=std_logic lab=PGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 580 0 0 {name=MLGNA w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {enable gate, light load on LS_ON} 1000 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 550 0 1 {name=l_MLGNB_D sig_type=std_logic lab=LG_stack}
C {lab_pin.sym} 1340 580 0 0 {name=l_MLGNB_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 1380 610 0 1 {name=l_MLGNB_S sig_type=std_logic lab=PGND}
C {lab_pin.sym} 1380 580 0 1 {name=l_MLGNB_B sig_type=std_logic lab=PGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 580 0 0 {name=MLGNB w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {enable gate, light load on LS_ON} 1420 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 770 0 1 {name=l_MLGPA_D sig_type=std_logic lab=ls_1}
C {lab_pin.sym} 80 740 0 0 {name=l_MLGPA_G sig_type=std_logic lab=LS_ON}
C {lab_pin.sym} 120 710 0 1 {name=l_MLGPA_S sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 120 740 0 1 {name=l_MLGPA_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 740 0 0 {name=MLGPA w=1.2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {enable gate, light load on LS_ON} 160 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 770 0 1 {name=l_MLGPB_D sig_type=std_logic lab=ls_1}
C {lab_pin.sym} 500 740 0 0 {name=l_MLGPB_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 710 0 1 {name=l_MLGPB_S sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 540 740 0 1 {name=l_MLGPB_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 740 0 0 {name=MLGPB w=1.2u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {enable gate, light load on LS_ON} 580 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 710 0 1 {name=l_ML1N_D sig_type=std_logic lab=ls_2}
C {lab_pin.sym} 920 740 0 0 {name=l_ML1N_G sig_type=std_logic lab=ls_1}
C {lab_pin.sym} 960 770 0 1 {name=l_ML1N_S sig_type=std_logic lab=PGND}
C {lab_pin.sym} 960 740 0 1 {name=l_ML1N_B sig_type=std_logic lab=PGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 740 0 0 {name=ML1N w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_nmos}
T {taper x4} 1000 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 770 0 1 {name=l_ML1P_D sig_type=std_logic lab=ls_2}
C {lab_pin.sym} 1340 740 0 0 {name=l_ML1P_G sig_type=std_logic lab=ls_1}
C {lab_pin.sym} 1380 710 0 1 {name=l_ML1P_S sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 1380 740 0 1 {name=l_ML1P_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 740 0 0 {name=ML1P w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos}
T {taper x4} 1420 780 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 120 870 0 1 {name=l_ML2N_D sig_type=std_logic lab=ls_3}
C {lab_pin.sym} 80 900 0 0 {name=l_ML2N_G sig_type=std_logic lab=ls_2}
C {lab_pin.sym} 120 930 0 1 {name=l_ML2N_S sig_type=std_logic lab=PGND}
C {lab_pin.sym} 120 900 0 1 {name=l_ML2N_B sig_type=std_logic lab=PGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=ML2N w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos}
T {taper x4 to the larger last stage} 160 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 930 0 1 {name=l_ML2P_D sig_type=std_logic lab=ls_3}
C {lab_pin.sym} 500 900 0 0 {name=l_ML2P_G sig_type=std_logic lab=ls_2}
C {lab_pin.sym} 540 870 0 1 {name=l_ML2P_S sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 540 900 0 1 {name=l_ML2P_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 900 0 0 {name=ML2P w=20u l=0.4u ng=2 m=1 model=sg13_hv_pmos}
T {taper x4 to the larger last stage} 580 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 870 0 1 {name=l_ML3N_D sig_type=std_logic lab=ls_gate}
C {lab_pin.sym} 920 900 0 0 {name=l_ML3N_G sig_type=std_logic lab=ls_3}
C {lab_pin.sym} 960 930 0 1 {name=l_ML3N_S sig_type=std_logic lab=PGND}
C {lab_pin.sym} 960 900 0 1 {name=l_ML3N_B sig_type=std_logic lab=PGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 900 0 0 {name=ML3N w=40u l=0.45u ng=8 m=1 model=sg13_hv_nmos}
T {holds the LS gate within 0.35 V of PGND as LX falls} 1000 940 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1380 930 0 1 {name=l_ML3P_D sig_type=std_logic lab=ls_gate}
C {lab_pin.sym} 1340 900 0 0 {name=l_ML3P_G sig_type=std_logic lab=ls_3}
C {lab_pin.sym} 1380 870 0 1 {name=l_ML3P_S sig_type=std_logic lab=PVIN}
C {lab_pin.sym} 1380 900 0 1 {name=l_ML3P_B sig_type=std_logic lab=PVIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 900 0 0 {name=ML3P w=80u l=0.4u ng=8 m=1 model=sg13_hv_pmos}
T {last stage, LS gate edge near 0.2 ns} 1420 940 0 0 0.2 0.2 {layer=8}
