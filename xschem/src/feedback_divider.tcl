# Feedback divider
cell feedback_divider {AGND VOUT FB LEG0 LEG1 LEG2}

# top resistor, also the type-III input resistor
device R1 rsil {P VOUT M FB} {w=1u l=358.5u b=15 m=1 model=rsil body=AGND} "40 kohm with the 100 ohm sense resistor, 15 uA at 1.2 V"

# bottom legs, lengths trimmed at tt with the switch in series
device R10 rsil {P FB M S0} {w=1u l=359.2u b=15 m=1 model=rsil body=AGND} "1.2 V leg, 40 kohm less the switch"
device R11 rsil {P FB M S1} {w=1u l=359.2u b=7 m=1 model=rsil body=AGND} "1.8 V leg, 20 kohm less the switch"
device R12 rsil {P FB M S2} {w=1u l=363.2u b=4 m=1 model=rsil body=AGND} "2.5 V leg, 12.63 kohm less the switch"

# leg switches at the ground end
device M10 sg13_hv_nmos {D S0 G LEG0 S AGND B AGND} {w=50u l=0.45u ng=5 m=1 model=sg13_hv_nmos} "about 27 ohm, 0.07% of its leg"
device M11 sg13_hv_nmos {D S1 G LEG1 S AGND B AGND} {w=100u l=0.45u ng=10 m=1 model=sg13_hv_nmos} "about 14 ohm, 0.07% of its leg"
device M12 sg13_hv_nmos {D S2 G LEG2 S AGND B AGND} {w=150u l=0.45u ng=15 m=1 model=sg13_hv_nmos} "about 9 ohm, 0.07% of its leg"

# wire loads
wire FB 10f
wire VOUT 10f
