# Input decoupling

cell input_decap {PVIN PGND}

# undamped part for the high-side current edges
device CDIRECT1 cap_cmim {c0 PVIN c1 PGND} {w=365u l=365u m=1 model=cap_cmim} "200 pF"
device CDIRECT2 cap_cmim {c0 PVIN c1 PGND} {w=365u l=365u m=1 model=cap_cmim} "200 pF"

# damped part, resistor near the characteristic impedance of the bond loop
device RDAMP rsil {P PVIN M damp} {w=70u l=10u b=0 m=1 model=rsil body=PGND} \
    "1.1 ohm, near sqrt(1.5 nH / 1 nF) of the supply loop"
device CDAMP1 cap_cmim {c0 damp c1 PGND} {w=365u l=365u m=1 model=cap_cmim} "200 pF behind the damping resistor"
device CDAMP2 cap_cmim {c0 damp c1 PGND} {w=365u l=365u m=1 model=cap_cmim} "200 pF behind the damping resistor"
device CDAMP3 cap_cmim {c0 damp c1 PGND} {w=365u l=365u m=1 model=cap_cmim} "200 pF behind the damping resistor"

# The kit model gives every MOS instance about 35 ohm in series, so one large gate
# capacitor is bulk charge below 10 MHz only and adds nothing at the ringing frequency.
device MBULK sg13_hv_nmos {D PGND G PVIN S PGND B PGND} \
    {w=6800u l=10u ng=680 m=1 model=sg13_hv_nmos} "300 pF bulk gate capacitance"

wire damp 20f PGND
