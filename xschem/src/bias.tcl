# Bias mirrors
cell bias {AVDD AGND IBIAS IB_EA IB_PWM IB_ZCD IB_RAMP IB_LD IB_SS}

# reference diode
device M0 sg13_hv_nmos {D IBIAS G IBIAS S AGND B AGND} {w=16u l=4u ng=2 m=1 model=sg13_hv_nmos} "0.2 V overdrive at 10 uA, long for output resistance"

# one sink per block
device MEA sg13_hv_nmos {D IB_EA G IBIAS S AGND B AGND} {w=16u l=4u ng=2 m=1 model=sg13_hv_nmos} "1:1 copy of M0, 0.9% sigma"
device MPWM sg13_hv_nmos {D IB_PWM G IBIAS S AGND B AGND} {w=16u l=4u ng=2 m=1 model=sg13_hv_nmos} "1:1 copy of M0"
device MZCD sg13_hv_nmos {D IB_ZCD G IBIAS S AGND B AGND} {w=16u l=4u ng=2 m=1 model=sg13_hv_nmos} "1:1 copy of M0"
device MRAMP sg13_hv_nmos {D IB_RAMP G IBIAS S AGND B AGND} {w=16u l=4u ng=2 m=1 model=sg13_hv_nmos} "1:1 copy of M0"
device MLD sg13_hv_nmos {D IB_LD G IBIAS S AGND B AGND} {w=16u l=4u ng=2 m=1 model=sg13_hv_nmos} "1:1 copy of M0"
device MSS sg13_hv_nmos {D IB_SS G IBIAS S AGND B AGND} {w=16u l=4u ng=2 m=1 model=sg13_hv_nmos} "1:1 copy of M0"

# wire loads
wire IBIAS 20f
wire IB_EA 10f
wire IB_PWM 10f
wire IB_ZCD 10f
wire IB_RAMP 10f
wire IB_LD 10f
wire IB_SS 10f
