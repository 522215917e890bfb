* inv, extracted by Magic
.subckt inv VDD VSS A Y
X0 Y A VSS VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0
X1 VSS A Y VSS sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.45u pre_layout=0
X2 Y A VSS VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0
X3 Y A VDD VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.4u pre_layout=0
Cw0 A Y 1.5e-15
.ends inv
