* two widths, extracted by Magic
.subckt pair A B G S
X0 A G S S sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.45u pre_layout=0
X1 A G S S sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.45u pre_layout=0
X2 B G S S sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.45u pre_layout=0
.ends pair
