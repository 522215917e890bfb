# Soft-start ramp
cell soft_start {AVDD AGND RUN IB SS}

# charging current from the IB sink
device MP0 sg13_hv_pmos {D IB G IB S AVDD B AVDD} {w=10u l=2u ng=1 m=1 model=sg13_hv_pmos} "10 uA diode"
device MP1 sg13_hv_pmos {D SS G IB S AVDD B AVDD} {w=2u l=2u ng=1 m=1 model=sg13_hv_pmos} "2 uA charging current, one fifth of MP0"

# ramp capacitor
device CSS cap_cmim {c0 SS c1 AGND} {w=57.7u l=57.7u m=1 model=cap_cmim} "5 pF, 2 uA reaches 1.2 V in 3 us"

# reset while RUN is low
device MI1 sg13_hv_pmos {D RUNB G RUN S AVDD B AVDD} {w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "RUN inverter"
device MI2 sg13_hv_nmos {D RUNB G RUN S AGND B AGND} {w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "RUN inverter"
device MRS sg13_hv_nmos {D SS G RUNB S AGND B AGND} {w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "empties 5 pF from 3 V in about 10 ns and sinks the 2 uA while held"

# wire loads
wire SS 10f
wire IB 10f
