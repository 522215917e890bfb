# Zero-current detector

cell zcd_comparator {AVDD AGND LX PGND VOUT LS_ON T0 T1 T2 T3 T4 WIDE2 WIDE4 IB TRIP}

proc inverter {name in out wn wp reason} {
    device M${name}N sg13_hv_nmos [list D $out G $in S AGND B AGND] "w=$wn l=0.45u ng=1 m=1 model=sg13_hv_nmos" $reason
    device M${name}P sg13_hv_pmos [list D $out G $in S AVDD B AVDD] "w=$wp l=0.4u ng=1 m=1 model=sg13_hv_pmos" $reason
}

proc source {name out width reason} {
    device M$name sg13_hv_pmos [list D $out G IB S AVDD B AVDD] "w=$width l=0.5u ng=1 m=1 model=sg13_hv_pmos" $reason
}

# bias from IB, 4 uA a unit
device MB sg13_hv_pmos {D IB G IB S AVDD B AVDD} {w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos} "takes the 10 uA of IB"
source SRC_DIODE vb 40u "80 uA into the gate-bias diode"
source SRC_SENSE d1 40u "80 uA against the sensing device"
source SRC_REF ref 32u "64 uA into the reference side, 16 trim units"
source SRC_BASE sense_top 30u "60 uA sets the mid-code threshold, which also covers the comparator delay"

# trim: binary-weighted units steered into the sensing side
source SRC_T0 trim0 2u "one unit, 2 mA of coil current at one segment"
source SRC_T1 trim1 4u "two units"
source SRC_T2 trim2 8u "four units"
source SRC_T3 trim3 16u "eight units"
source SRC_T4 trim4 32u "sixteen units"
device MT0 sg13_hv_nmos {D trim0 G T0 S sense_top B AGND} {w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "trim switch, near ground"
device MT1 sg13_hv_nmos {D trim1 G T1 S sense_top B AGND} {w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "trim switch"
device MT2 sg13_hv_nmos {D trim2 G T2 S sense_top B AGND} {w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "trim switch"
device MT3 sg13_hv_nmos {D trim3 G T3 S sense_top B AGND} {w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "trim switch"
device MT4 sg13_hv_nmos {D trim4 G T4 S sense_top B AGND} {w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "trim switch"

# common-gate pair: both sources carry their offset currents through equal resistors
# The sensing side carries 60 uA plus the trim more than the reference side, so it balances
# when LX sits that current times the resistor below PGND.
device MCG sg13_hv_nmos {D d1 G vb S sense_top B AGND} {w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos} "sensing device, gm near 1 mS"
device MDI sg13_hv_nmos {D vb G vb S ref B AGND} {w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos} "gate-bias diode matched to MCG"

# resistors scaled with the active width: 2 kohm, 1 kohm with WIDE2, 0.5 kohm with WIDE4
device RS0 rsil {P sense_top M sense} {w=1u l=280u b=0 m=1 model=rsil body=AGND} "2 kohm"
device RS1 rsil {P sense_top M sense_w2} {w=1u l=280u b=0 m=1 model=rsil body=AGND} "2 kohm in parallel with two segments"
device RS2 rsil {P sense_top M sense_w4} {w=1u l=140u b=0 m=1 model=rsil body=AGND} "1 kohm in parallel with four segments"
device MSW2 sg13_hv_nmos {D sense_w2 G WIDE2 S sense B AGND} {w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "about 2% of its leg"
device MSW4 sg13_hv_nmos {D sense_w4 G WIDE4 S sense B AGND} {w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos} "about 2% of its leg"
device RR0 rsil {P ref M ref_bottom} {w=1u l=280u b=0 m=1 model=rsil body=AGND} "matches RS0"
device RR1 rsil {P ref M ref_w2} {w=1u l=280u b=0 m=1 model=rsil body=AGND} "matches RS1"
device RR2 rsil {P ref M ref_w4} {w=1u l=140u b=0 m=1 model=rsil body=AGND} "matches RS2"
device MRW2 sg13_hv_nmos {D ref_w2 G WIDE2 S ref_bottom B AGND} {w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "matches MSW2"
device MRW4 sg13_hv_nmos {D ref_w4 G WIDE4 S ref_bottom B AGND} {w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos} "matches MSW4"

# sampling switch on LX, clamp while the low side is off
# LX swings to PVIN while the high side is on, so the sense node sees LX only while LS_ON is high.
device MSAMPLE sg13_hv_nmos {D LX G LS_ON S sense B AGND} {w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos} "about 60 ohm, small against 2 kohm"
device MREFSW sg13_hv_nmos {D PGND G AVDD S ref_bottom B AGND} {w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos} "matches the sampling switch"
device MCLAMP sg13_hv_nmos {D sense G ls_off S PGND B AGND} {w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "holds the sense node while the low side is off"
device MHOLD sg13_hv_nmos {D d1 G ls_off S AGND B AGND} {w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "holds d1 low while the low side is off, so each pulse starts untripped"
inverter LSI LS_ON ls_off 0.6u 1.5u "clamp gate"

# output: d1 rises when the coil current falls below the threshold
inverter O1 d1 trip_b 2u 1u "low trip point, d1 swings from near ground"
inverter O2 trip_b trip_raw 1u 2.5u "gain stage"

# blank the first 0.5 ns of each low-side pulse, while the sense node leaves the clamp
inverter BD1 LS_ON ls_late_b 0.6u 0.6u "weak stage of the blanking delay"
device CBD cap_cmim {c0 ls_late_b c1 AGND} {w=5u l=5u m=1 model=cap_cmim} "40 fF blanking delay"
inverter BD2 ls_late_b ls_late 1u 2.5u "restores the edge"
device MNA sg13_hv_nmos {D trip_n G trip_raw S nand_x B AGND} {w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "output gate"
device MNB sg13_hv_nmos {D nand_x G ls_late S AGND B AGND} {w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos} "output gate"
device MPA sg13_hv_pmos {D trip_n G trip_raw S AVDD B AVDD} {w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "output gate"
device MPB sg13_hv_pmos {D trip_n G ls_late S AVDD B AVDD} {w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos} "output gate"
inverter O3 trip_n TRIP 2u 5u "drives the ZCD latch"

wire sense 20f
wire sense_top 10f
wire ref 10f
wire d1 5f
wire vb 10f
wire TRIP 5f
