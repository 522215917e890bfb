# Level shifter up

cell level_up {DVDD AVDD AGND IN OUT}

# cross-coupled pair
# The right pull-down takes IN on its source and DVDD on its gate, so it conducts when IN is low and no
# DVDD inverter is needed. The standard cell driving IN sinks this current for the length of the edge.
device MN1 sg13_hv_nmos {D left G IN S AGND B AGND} {w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos} "wins against the latch load at 1.08 V gate drive"
device MN2 sg13_hv_nmos {D right G DVDD S IN B AGND} {w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos} "source-driven, matches MN1 for equal edges"
device MP1 sg13_hv_pmos {D left G right S AVDD B AVDD} {w=0.4u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "weak latch load, sets the fight with the pull-down"
device MP2 sg13_hv_pmos {D right G left S AVDD B AVDD} {w=0.4u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "weak latch load, sets the fight with the pull-down"

# output buffer on AVDD
device MB1N sg13_hv_nmos {D mid G right S AGND B AGND} {w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "light load on the latch node"
device MB1P sg13_hv_pmos {D mid G right S AVDD B AVDD} {w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "light load on the latch node"
device MB2N sg13_hv_nmos {D OUT G mid S AGND B AGND} {w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "drives about 50 fF"
device MB2P sg13_hv_pmos {D OUT G mid S AVDD B AVDD} {w=5u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "drives about 50 fF"

wire left 2f
wire right 2f
