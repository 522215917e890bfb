# Error amplifier
cell error_amp {AVDD AGND VREF SS FB VC VALLEY RUN IB}

# bias from the IB sink
device MB0 sg13_hv_pmos {D IB G IB S AVDD B AVDD} {w=10u l=2u ng=1 m=1 model=sg13_hv_pmos} "10 uA reference diode, 0.3 V overdrive"
device MB1 sg13_hv_pmos {D NB G IB S AVDD B AVDD} {w=10u l=2u ng=1 m=1 model=sg13_hv_pmos} "10 uA into the sink reference"
device MNB sg13_hv_nmos {D NB G NB S AGND B AGND} {w=8u l=2u ng=1 m=1 model=sg13_hv_nmos} "sink reference, 1/13 of MN1"
device MB2 sg13_hv_pmos {D NC G IB S AVDD B AVDD} {w=5u l=2u ng=1 m=1 model=sg13_hv_pmos} "5 uA into the cascode reference"
device MNC sg13_hv_nmos {D NC G NC S AGND B AGND} {w=1u l=4u ng=1 m=1 model=sg13_hv_nmos} "sets NC near 1.15 V, folding nodes near 0.3 V"
device MB3 sg13_hv_pmos {D NCO G IB S AVDD B AVDD} {w=5u l=2u ng=1 m=1 model=sg13_hv_pmos} "5 uA feeding the output cascode gate, the clamp steals it"
device MNCO sg13_hv_nmos {D NCO G NCO S AGND B AGND} {w=1u l=4u ng=1 m=1 model=sg13_hv_nmos} "copy of MNC"
device MB4 sg13_hv_nmos {D PC G NB S AGND B AGND} {w=4u l=2u ng=1 m=1 model=sg13_hv_nmos} "5 uA from the PMOS cascode reference"
device MPCB sg13_hv_pmos {D PC G PC S AVDD B AVDD} {w=1u l=3u ng=1 m=1 model=sg13_hv_pmos} "sets PC about 1.3 V under AVDD"

# input stage
device MT sg13_hv_pmos {D TAIL G IB S AVDD B AVDD} {w=240u l=2u ng=12 m=1 model=sg13_hv_pmos} "240 uA tail, 24 times MB0, sets gm near 1.7 mS"
device M1 sg13_hv_pmos {D F1 G FB S TAIL B TAIL} {w=400u l=0.5u ng=20 m=1 model=sg13_hv_pmos} "inverting input, near weak inversion for gm, 200 um2 for offset"
device M2A sg13_hv_pmos {D F2 G VREF S TAIL B TAIL} {w=400u l=0.5u ng=20 m=1 model=sg13_hv_pmos} "reference input, matched to M1"
device M2B sg13_hv_pmos {D F2 G SS S TAIL B TAIL} {w=400u l=0.5u ng=20 m=1 model=sg13_hv_pmos} "soft-start input, takes the tail while SS is under VREF"

# folded cascode
device MN1 sg13_hv_nmos {D F1 G NB S AGND B AGND} {w=104u l=2u ng=4 m=1 model=sg13_hv_nmos} "130 uA sink, 0.2 V overdrive"
device MN2 sg13_hv_nmos {D F2 G NB S AGND B AGND} {w=104u l=2u ng=4 m=1 model=sg13_hv_nmos} "130 uA sink, matched to MN1"
device MC1 sg13_hv_nmos {D VC G NCO S F1 B AGND} {w=10u l=1u ng=1 m=1 model=sg13_hv_nmos} "output cascode, 10 uA"
device MC2 sg13_hv_nmos {D X G NC S F2 B AGND} {w=10u l=1u ng=1 m=1 model=sg13_hv_nmos} "diode-side cascode, 10 uA"
device MP1 sg13_hv_pmos {D Y1 G X S AVDD B AVDD} {w=30u l=2u ng=2 m=1 model=sg13_hv_pmos} "output mirror, 10 uA"
device MP2 sg13_hv_pmos {D Y2 G X S AVDD B AVDD} {w=30u l=2u ng=2 m=1 model=sg13_hv_pmos} "mirror diode side, matched to MP1"
device MPC1 sg13_hv_pmos {D VC G PC S Y1 B AVDD} {w=15u l=1u ng=1 m=1 model=sg13_hv_pmos} "output PMOS cascode"
device MPC2 sg13_hv_pmos {D X G PC S Y2 B AVDD} {w=15u l=1u ng=1 m=1 model=sg13_hv_pmos} "diode-side PMOS cascode"

# hold while RUN is low
device MRUN sg13_hv_pmos {D X G RUN S AVDD B AVDD} {w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "turns the output mirror off so only the clamp holds VC"

# pull VC down while RUN is low
device MRI1 sg13_hv_pmos {D RUNB G RUN S AVDD B AVDD} {w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "RUN inverter"
device MRI2 sg13_hv_nmos {D RUNB G RUN S AGND B AGND} {w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "RUN inverter"
device MRD1 sg13_hv_nmos {D VC G RUNB S RD B AGND} {w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "pull-down switch"
device MRD2 sg13_hv_nmos {D RD G NB S AGND B AGND} {w=4u l=2u ng=1 m=1 model=sg13_hv_nmos} "5 uA pull-down, the clamp pull-up wins"

# output clamp under VALLEY
device MAT sg13_hv_pmos {D CT G IB S AVDD B AVDD} {w=10u l=2u ng=1 m=1 model=sg13_hv_pmos} "10 uA clamp tail"
device MA1 sg13_hv_pmos {D CD G VC S CT B CT} {w=20u l=1u ng=1 m=1 model=sg13_hv_pmos} "VC sense, 1/8 of MA2 so the clamp acts about 100 mV under VALLEY, below the ramp valley with every offset"
device MA2 sg13_hv_pmos {D AGND G VALLEY S CT B CT} {w=160u l=1u ng=8 m=1 model=sg13_hv_pmos} "VALLEY sense, weak inversion"
device MA3 sg13_hv_nmos {D CD G CD S AGND B AGND} {w=2u l=2u ng=1 m=1 model=sg13_hv_nmos} "clamp current diode"
device MA4 sg13_hv_nmos {D NCO G CD S AGND B AGND} {w=2u l=2u ng=1 m=1 model=sg13_hv_nmos} "steals the 5 uA of NCO once MA1 carries more than 5 uA"
device MA5 sg13_hv_nmos {D CU G CD S AGND B AGND} {w=2u l=2u ng=1 m=1 model=sg13_hv_nmos} "copies the clamp current for the pull-up"
device MA6 sg13_hv_pmos {D CU G CU S AVDD B AVDD} {w=4u l=2u ng=1 m=1 model=sg13_hv_pmos} "pull-up mirror diode"
device MA7 sg13_hv_pmos {D VC G CU S AVDD B AVDD} {w=8u l=2u ng=2 m=1 model=sg13_hv_pmos} "lifts VC to the clamp from below with twice the clamp current, after reset or with RUN low"
device CNCO cap_cmim {c0 NCO c1 AGND} {w=18u l=18u m=1 model=cap_cmim} "0.5 pF, makes NCO the dominant pole of the clamp loop"

# wire loads
wire FB 10f
wire VREF 5f
wire SS 5f
wire VC 15f
wire TAIL 10f
wire F1 8f
wire F2 8f
wire X 5f
wire NCO 5f
wire IB 10f
wire NB 5f
wire CT 3f
wire CU 3f
