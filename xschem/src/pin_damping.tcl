# Control pin damping

cell pin_damping {AVDD AGND DVDD PGND VOUT VSENSE}

# Each control pin sits behind a 1 nH bond wire. With only the device and wire capacitance on the
# chip side, AVDD, DVDD, AGND and the VOUT sense pin ring at one to several GHz with a Q over 50 at
# every logic and gate edge: supply noise for the control blocks, and a time step of a few
# picoseconds for the simulator (notes on simulation cost). Each loop gets a capacitor behind a
# resistor near its characteristic impedance, and the sense pin a series resistor.

# control supply decoupling, damped
device RAV rsil {P AVDD M av_d} {w=25u l=10u b=0 m=1 model=rsil body=AGND} \
    "3 ohm, near sqrt(2 nH / 200 pF) of the AVDD and AGND bond loop"
device CAV cap_cmim {c0 av_d c1 AGND} {w=365u l=365u m=1 model=cap_cmim} "200 pF, holds AVDD through the gate-timing edges"
device RDV rsil {P DVDD M dv_d} {w=25u l=10u b=0 m=1 model=rsil body=AGND} \
    "3 ohm, near sqrt(2 nH / 100 pF) of the DVDD and AGND bond loop"
device CDV cap_cmim {c0 dv_d c1 AGND} {w=258u l=258u m=1 model=cap_cmim} "100 pF for the logic and the level shifters"

# AC tie of the control ground to the power ground, no DC path between the two bonds
device RGT rsil {P AGND M gt_d} {w=25u l=10u b=0 m=1 model=rsil body=AGND} \
    "3 ohm, damps the AGND bond against PGND"
device CGT cap_cmim {c0 gt_d c1 PGND} {w=258u l=258u m=1 model=cap_cmim} "100 pF"

# sense pin, series resistor into the divider and the compensation
device RSN rsil {P VOUT M VSENSE} {w=2u l=28u b=0 m=1 model=rsil body=AGND} \
    "100 ohm, damps the sense bond; R1 and R3 are 100 ohm shorter for it"

# wire loads
wire VOUT 5f
wire VSENSE 5f
