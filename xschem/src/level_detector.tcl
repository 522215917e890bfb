# Level detector

cell level_detector {AVDD AGND VC VALLEY IB HIGH}

proc inverter {name in out wn wp reason} {
    device M${name}N sg13_hv_nmos [list D $out G $in S AGND B AGND] "w=$wn l=0.45u ng=1 m=1 model=sg13_hv_nmos" $reason
    device M${name}P sg13_hv_pmos [list D $out G $in S AVDD B AVDD] "w=$wp l=0.4u ng=1 m=1 model=sg13_hv_pmos" $reason
}

# bias
device MB sg13_hv_pmos {D IB G IB S AVDD B AVDD} {w=4u l=2u ng=1 m=1 model=sg13_hv_pmos} "takes the 10 uA of IB"
device MSA sg13_hv_pmos {D shift_vc G IB S AVDD B AVDD} {w=4u l=2u ng=1 m=1 model=sg13_hv_pmos} "10 uA into the VC follower"
device MSB sg13_hv_pmos {D shift_valley G IB S AVDD B AVDD} {w=4u l=2u ng=1 m=1 model=sg13_hv_pmos} "10 uA into the VALLEY follower"
device MSH sg13_hv_pmos {D hyst G IB S AVDD B AVDD} {w=1u l=2u ng=1 m=1 model=sg13_hv_pmos} "2.5 uA of hysteresis current"
device MSW sg13_hv_pmos {D shift_valley G HIGH S hyst B AVDD} {w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "adds the hysteresis current while HIGH is low, raising the rising threshold"
device MTL sg13_hv_nmos {D tail G bias_n S AGND B AGND} {w=2u l=2u ng=1 m=1 model=sg13_hv_nmos} "10 uA comparator tail"
device MBN sg13_hv_nmos {D bias_n G bias_n S AGND B AGND} {w=2u l=2u ng=1 m=1 model=sg13_hv_nmos} "diode for the tail"
device MBP sg13_hv_pmos {D bias_n G IB S AVDD B AVDD} {w=4u l=2u ng=1 m=1 model=sg13_hv_pmos} "10 uA into the tail diode"

# level shift: the threshold is the difference of two source followers
# The VALLEY follower is 16 times narrower, so at the same current its VSG is about 0.3 V larger.
device MFA sg13_hv_pmos {D AGND G VC S shift_vc B shift_vc} {w=24u l=0.4u ng=2 m=1 model=sg13_hv_pmos} "wide follower, small overdrive"
device MFB sg13_hv_pmos {D AGND G VALLEY S shift_valley B shift_valley} {w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "narrow follower, 0.3 V more VSG"

# comparator, NMOS pair on the shifted levels near 2 V
device M1 sg13_hv_nmos {D left G shift_vc S tail B AGND} {w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "input on shifted VC"
device M2 sg13_hv_nmos {D right G shift_valley S tail B AGND} {w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "input on shifted VALLEY"
device M3 sg13_hv_pmos {D left G left S AVDD B AVDD} {w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "diode load"
device M4 sg13_hv_pmos {D right G left S AVDD B AVDD} {w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "mirror, right rises when VC is above the threshold"

# output
inverter I1 right high_b 1u 0.5u "low trip point for the mirror swing"
inverter I2 high_b HIGH 0.6u 1.5u "drives level_down"

wire shift_vc 3f
wire shift_valley 3f
wire right 3f
wire HIGH 5f
