# Level shifter down

cell level_down {AVDD DVDD AGND IN OUT}

# two inverters on DVDD, the thick gate takes the AVDD swing
device M1N sg13_hv_nmos {D mid G IN S AGND B AGND} {w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "input stage, threshold near DVDD/2"
device M1P sg13_hv_pmos {D mid G IN S DVDD B DVDD} {w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "input stage, weak PMOS at 1.2 V"
device M2N sg13_hv_nmos {D OUT G mid S AGND B AGND} {w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "drives one standard-cell input"
device M2P sg13_hv_pmos {D OUT G mid S DVDD B DVDD} {w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "drives one standard-cell input"

wire mid 1f
