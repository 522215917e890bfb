* no subcircuit
X0 Y A VSS VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0
