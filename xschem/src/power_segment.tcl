# Power segment

cell power_segment {PVIN PGND LX HS_ON LS_ON EN}

# static gates on PVIN and PGND
proc inverter {name in out wn wp ng reason} {
    device M${name}N sg13_hv_nmos [list D $out G $in S PGND B PGND] \
        "w=$wn l=0.45u ng=$ng m=1 model=sg13_hv_nmos" $reason
    device M${name}P sg13_hv_pmos [list D $out G $in S PVIN B PVIN] \
        "w=$wp l=0.4u ng=$ng m=1 model=sg13_hv_pmos" $reason
}

proc nand2 {name a b out wn wp reason} {
    device M${name}NA sg13_hv_nmos [list D $out G $a S ${name}_stack B PGND] \
        "w=$wn l=0.45u ng=1 m=1 model=sg13_hv_nmos" $reason
    device M${name}NB sg13_hv_nmos [list D ${name}_stack G $b S PGND B PGND] \
        "w=$wn l=0.45u ng=1 m=1 model=sg13_hv_nmos" $reason
    device M${name}PA sg13_hv_pmos [list D $out G $a S PVIN B PVIN] \
        "w=$wp l=0.4u ng=1 m=1 model=sg13_hv_pmos" $reason
    device M${name}PB sg13_hv_pmos [list D $out G $b S PVIN B PVIN] \
        "w=$wp l=0.4u ng=1 m=1 model=sg13_hv_pmos" $reason
}

# power devices
device MHS sg13_hv_pmos {D LX G hs_gate S PVIN B PVIN} \
    {w=980u l=0.4u ng=100 m=1 model=sg13_hv_pmos} "4.8 ohm at 3.3 V drive, 9.8 um fingers"
device MLS sg13_hv_nmos {D LX G ls_gate S PGND B PGND} \
    {w=360u l=0.45u ng=40 m=1 model=sg13_hv_nmos} "4.0 ohm at 3.3 V drive, 9 um fingers"

# high-side driver, gate low only while HS_ON and EN are high
nand2 HG HS_ON EN hs_1 1.2u 1.2u "enable gate, light load on HS_ON"
inverter H1 hs_1 hs_2 0.8u 2u 1 "taper x4"
inverter H2 hs_2 hs_3 3u 7.5u 1 "taper x4"
inverter H3 hs_3 hs_4 10u 25u 2 "taper x4"
inverter H4 hs_4 hs_gate 40u 100u 8 "last stage, HS gate edge near 0.2 ns"

# low-side driver, gate high only while LS_ON and EN are high
nand2 LG LS_ON EN ls_1 1.2u 1.2u "enable gate, light load on LS_ON"
inverter L1 ls_1 ls_2 1.2u 3u 1 "taper x4"
inverter L2 ls_2 ls_3 5u 12u 1 "taper x4"
inverter L3 ls_3 ls_gate 20u 50u 4 "last stage, LS gate edge near 0.2 ns"

# wire loads
wire HS_ON 5f PGND
wire LS_ON 5f PGND
wire EN 5f PGND
wire hs_1 2f PGND
wire hs_2 3f PGND
wire hs_3 5f PGND
wire hs_4 10f PGND
wire hs_gate 30f PGND
wire ls_1 2f PGND
wire ls_2 3f PGND
wire ls_3 8f PGND
wire ls_gate 20f PGND
wire LX 50f PGND
