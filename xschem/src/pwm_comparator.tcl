# PWM comparator

cell pwm_comparator {AVDD AGND RAMP VC IB OFF}

proc inverter {name in out wn wp reason} {
    device M${name}N sg13_hv_nmos [list D $out G $in S AGND B AGND] "w=$wn l=0.45u ng=1 m=1 model=sg13_hv_nmos" $reason
    device M${name}P sg13_hv_pmos [list D $out G $in S AVDD B AVDD] "w=$wp l=0.4u ng=1 m=1 model=sg13_hv_pmos" $reason
}

# bias
device MB sg13_hv_pmos {D IB G IB S AVDD B AVDD} {w=4u l=1u ng=1 m=1 model=sg13_hv_pmos} "takes the 10 uA of IB"
device MT sg13_hv_pmos {D tail G IB S AVDD B AVDD} {w=40u l=1u ng=4 m=1 model=sg13_hv_pmos} "10x mirror, 100 uA tail"
device MKL sg13_hv_pmos {D left G IB S AVDD B AVDD} {w=4u l=1u ng=1 m=1 model=sg13_hv_pmos} "10 uA keeps the VC side diode on"
device MKR sg13_hv_pmos {D right G IB S AVDD B AVDD} {w=4u l=1u ng=1 m=1 model=sg13_hv_pmos} "10 uA keeps the RAMP side diode on"

# PMOS input pair for inputs from 0.6 to 1.9 V
device M1 sg13_hv_pmos {D left G VC S tail B tail} {w=20u l=0.4u ng=2 m=1 model=sg13_hv_pmos} "gm near 1 mS at 50 uA, small gate against kickback into VC"
device M2 sg13_hv_pmos {D right G RAMP S tail B tail} {w=20u l=0.4u ng=2 m=1 model=sg13_hv_pmos} "matched to M1"

# narrow diode loads, gain near 5 with low capacitance
device M3 sg13_hv_nmos {D left G left S AGND B AGND} {w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "diode load of the VC side"
device M4 sg13_hv_nmos {D right G right S AGND B AGND} {w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "diode load of the RAMP side"

# push-pull output stage
# The VC side current pulls the output up through a PMOS mirror and the RAMP side current pulls
# it down, so the whole tail difference slews the output node.
device M5 sg13_hv_nmos {D up G left S AGND B AGND} {w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "copies the VC side current"
device M6 sg13_hv_pmos {D up G up S AVDD B AVDD} {w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "PMOS mirror diode"
device M7 sg13_hv_pmos {D out G up S AVDD B AVDD} {w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "pull-up, twice the VC side current"
device M8 sg13_hv_nmos {D out G right S AGND B AGND} {w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "pull-down, twice the RAMP side current"

# output buffer
inverter I1 out out_b 1u 0.5u "small gate, trips near 1.1 V where the output sits at balance"
inverter I2 out_b OFF 2u 5u "drives the PWM latch reset"

wire tail 10f
wire left 5f
wire right 5f
wire up 5f
wire out 5f
wire out_b 3f
wire OFF 5f
wire IB 5f
