# Ramp generator

cell ramp_generator {AVDD AGND CLK RUN IB RAMP VALLEY}

proc inverter {name in out wn wp reason} {
    device ${name}n sg13_hv_nmos [list D $out G $in S AGND B AGND] "w=$wn l=0.45u ng=1 m=1 model=sg13_hv_nmos" $reason
    device ${name}p sg13_hv_pmos [list D $out G $in S AVDD B AVDD] "w=$wp l=0.4u ng=1 m=1 model=sg13_hv_pmos" $reason
}

proc nand2 {name a b out wn wp reason} {
    device ${name}na sg13_hv_nmos [list D $out G $a S ${name}_x B AGND] "w=$wn l=0.45u ng=1 m=1 model=sg13_hv_nmos" $reason
    device ${name}nb sg13_hv_nmos [list D ${name}_x G $b S AGND B AGND] "w=$wn l=0.45u ng=1 m=1 model=sg13_hv_nmos" $reason
    device ${name}pa sg13_hv_pmos [list D $out G $a S AVDD B AVDD] "w=$wp l=0.4u ng=1 m=1 model=sg13_hv_pmos" $reason
    device ${name}pb sg13_hv_pmos [list D $out G $b S AVDD B AVDD] "w=$wp l=0.4u ng=1 m=1 model=sg13_hv_pmos" $reason
}

# bias mirror
device MP0 sg13_hv_pmos {D IB G IB S AVDD B AVDD} {w=4u l=2u ng=1 m=1 model=sg13_hv_pmos} "takes the 10 uA of IB, long L for the mirror ratio"
device MPC sg13_hv_pmos {D RAMP G IB S AVDD B AVDD} {w=20u l=2u ng=1 m=1 model=sg13_hv_pmos} "5x mirror, 50 uA charges 0.75 pF by 1 V in 15 ns"
device MPR sg13_hv_pmos {D VALLEY G IB S AVDD B AVDD} {w=4u l=2u ng=1 m=1 model=sg13_hv_pmos} "10 uA into the valley replica"
wire IB 5f

# ramp capacitor and its bottom diode
# The capacitor sits between RAMP and VBOT, and the reset switch shorts it, so VBOT carries the
# charging current at all times and the reset charge never leaves the capacitor.
device CR cap_cmim {c0 RAMP c1 VBOT} {w=21u l=21u m=1 model=cap_cmim} "0.66 pF sets 1 V peak to peak with 50 uA over one 64 MHz period"
device MNB sg13_hv_nmos {D VBOT G VBOT S AGND B AGND} {w=25u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "diode at 50 uA sets the valley near 0.7 V"
device MNR sg13_hv_nmos {D VALLEY G VALLEY S AGND B AGND} {w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "replica of MNB at one fifth of the size and current"
device MRS sg13_hv_nmos {D RAMP G RESET S VBOT B AGND} {w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "about 300 ohm, empties 0.66 pF within the 0.8 ns pulse"

# Hold VBOT with its own capacitor. RAMP and VBOT move together through the ramp capacitor, so
# without it the reset gate edges kick both by about 1 V.
device CB cap_cmim {c0 VBOT c1 AGND} {w=36.5u l=36.5u m=1 model=cap_cmim} "2 pF holds the gate kick of MRS to about 40 mV"
wire RAMP 5f
wire VBOT 5f
wire VALLEY 10f

# reset pulse after each CLK rising edge
inverter I1 CLK CLKB1 1u 2u "first stage of the pulse delay"
inverter I2 CLKB1 CLKD 0.5u 0.5u "weak stage, with CD sets the 0.8 ns pulse"
device CD cap_cmim {c0 CLKD c1 AGND} {w=4.5u l=4.5u m=1 model=cap_cmim} "30 fF delay load"
inverter I3 CLKD CLKDB 1u 2u "restores the delayed edge"
nand2 N1 CLK CLKDB PULSEB 2u 2u "low for the pulse after CLK rises"
nand2 N2 PULSEB RUN RESET 4u 8u "drives the reset switch gate, held high while RUN is low"
wire CLK 5f
wire RESET 5f
