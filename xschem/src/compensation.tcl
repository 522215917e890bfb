# Type-III compensation
cell compensation {AVDD AGND VOUT FB VC DCM}

# VOUT to FB, second zero and first pole
device R3 rsil {P VOUT M N3} {w=1u l=275.0u b=3 m=1 model=rsil body=AGND} "7.76 kohm with the 100 ohm sense resistor, pole near 8 MHz with C3"
device C3 cap_cmim {c0 N3 c1 FB} {w=41.3u l=41.3u m=1 model=cap_cmim} "2.56 pF, zero near 1.3 MHz with R1 + R3"

# FB to VC, first zero and second pole
device R2 rsil {P FB M N2A} {w=1u l=296.7u b=9 m=1 model=rsil body=AGND} "21 kohm with the switch, zero near 1.3 MHz with C1"
device R2X rsil {P N2A M N2B} {w=0.5u l=335.8u b=24 m=1 model=rsil body=AGND} "115.5 kohm added in the dcm setting, first zero near 0.2 MHz"
device C1 cap_cmim {c0 N2B c1 VC} {w=62.3u l=62.3u m=1 model=cap_cmim} "5.8 pF"
device C2 cap_cmim {c0 FB c1 VC} {w=14.1u l=14.1u m=1 model=cap_cmim} "0.3 pF, pole near 25 MHz with R2"

# dcm setting switch, across R2X
device MSW sg13_hv_nmos {D N2A G DCMB S N2B B AGND} {w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "about 350 ohm at 0.6 V, 1.7% of R2; both ends sit at the FB voltage"
device MI1 sg13_hv_pmos {D DCMB G DCM S AVDD B AVDD} {w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "DCM inverter"
device MI2 sg13_hv_nmos {D DCMB G DCM S AGND B AGND} {w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "DCM inverter"

# wire loads
wire FB 10f
wire VC 10f
wire N2A 5f
wire N2B 5f
wire N3 5f
