# power_segment layout

![power_segment layout](power_segment.png)

One power_segment is 165 by 70 um (11 407 um2, the drawn layout's area in the `signoff run` of
signoff/power_segment.toml in the clean-clone CI run of 2026-12-23). The power devices lie in the middle row, with the high side
in four blocks of 25 fingers interleaved with the low side in four blocks of 10 fingers. The high-side drivers
sit above the row and the low-side drivers below it, each beside the metal5 trunk that carries its gate
strap. Every high-side block has its own n-well with an n+ ring on PVIN, and every low-side block and the
NMOS of the drivers sit inside p+ rings on PGND, so the low side's body current returns through PGND alone.

| port | layer | place |
|---|---|---|
| PVIN | metal3 | lowest strap of the power row, left edge |
| LX | metal3 | second strap of the power row (joined to the fourth), left edge |
| PGND | metal3 | third strap of the power row, left edge |
| HS_ON, EN | metal5 | trunks above the power row, left edge |
| LS_ON | metal5 | trunk below the power row, left edge |

## Building and checking

`make layout` runs `layout/power_segment.tcl` in Magic and writes build/layout/power_segment.gds. The
script uses the kit's device generator for every transistor and draws the straps, rings, risers and trunks
itself. The same target extracts the segment and writes build/layout/power_segment_merged.spice, in which
the fingers of each block are one device. The testbenches simulate that netlist. To check the drawn segment, run:

    signoff run signoff/power_segment.toml

It checks DRC with the kit's KLayout deck, LVS against xschem/power_segment.sch, and the stage loss of four
extracted segments (capacitance only) at 64 MHz into the coil at 1.8 V and 80 mA, at most 70 mW at every
corner. Its fault entry opens the gate strap of one high-side block, which LVS must catch.

To redraw the picture after a change, run:

    klayout -zz -r layout/snapshot.py -rd gds=build/layout/power_segment.gds -rd png=doc/power_segment.png
