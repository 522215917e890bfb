# Power stage blocks

## Design

The stage is four copies of power_segment driven by one gate_timing. Each segment holds a high side of
sg13_hv_pmos (980 um, 100 fingers, L 0.4 um) and a low side of sg13_hv_nmos (360 um, 40 fingers,
L 0.45 um), both at the kit's minimum hv length. The low-side body is on PGND and the high-side n-well on
PVIN. Each gate has its own tapered driver on PVIN and PGND: a NAND2 with EN followed by four inverters
on the high side and three on the low side, with a taper near x4 and a last stage of 40/100 um (high side)
and 40/80 um (low side). The low-side pull-down is as wide as the high side's, so it holds the low-side gate
within about 0.3 V of PGND while LX falls through its Miller capacitance. A segment with EN low keeps its high-side gate at PVIN and its low-side gate at
PGND, so it adds only its junction capacitance to LX.

gate_timing runs from AVDD with static gates. A leading-edge pulse of about 0.7 ns sets the PWM latch at
the CLK rising edge, and the latch is set-dominant while the pulse lasts. This is the blanking time. It
must outlast the OFF left high from the previous cycle, which falls only after the ramp has reset and the
comparator has recovered, and it is also the minimum on-time. OFF resets the latch after the pulse.

A low pulse of the latch shorter than 0.6 ns is swallowed by an OR with a 0.6 ns delayed copy, so an OFF
that arrives within about 0.6 ns of the next edge leaves the high side on and skips the low-side pulse.
You get duties near 100% this way at the cost of 0.6 ns of extra turn-off latency, which the loop absorbs.
Break-before-make is done with cross-coupled delayed copies of HS_ON and LS_ON (one MIM-loaded inverter
each).

The ZCD latch is set by TRIP only while LS_ON is high and FORCE_CCM is low, and it is cleared by the set
pulse at the next edge. The set term of the latch also cuts LS_ON directly, ahead of the latch output. DCM_FLAG is `ZCD latch or RUN low`, passed through a latch that is transparent while CLK is low
and holds while CLK is high. The flag therefore stays valid for a whole half period after the CLK rising
edge.

input_decap has 400 pF of cap_cmim directly across PVIN and PGND and 600 pF of cap_cmim behind a 1.1 ohm
rsil. The resistor is close to the characteristic impedance of the 1 nF with the 1.5 nH supply loop. A
300 pF hv gate capacitor is added as bulk charge below 10 MHz.

level_down is two inverters on DVDD. Their thick gates take the AVDD swing directly.

level_up is a cross-coupled PMOS pair on AVDD with hv NMOS pull-downs and a two-inverter output buffer.
The right-hand pull-down has its gate on DVDD and its source on IN, so no DVDD inverter is needed.

level_up_static is the same latch without the buffer, four devices against eight, and its output is the
right-hand latch node. It carries the lines that change only at a width or state change (en0 to en3,
leg0 to leg2, dcm_mode, force_ccm, run), while the clock keeps level_up. The heaviest of these loads
are about 50 um of hv gate each: the divider's leg switch, and on en3 the ZCD's WIDE4 switches with the
segment gating and gate_timing's WIDE switch. Into the 50 um leg switch and 20 fF of wiring the edges
stay within 5.2 ns at every corner, a third of a clock period, which the loop and the width logic do
not see.

## Layout

`layout/power_segment.tcl` draws the segment in Magic with the kit's own device generator and no router
(`make layout` writes build/layout/power_segment.gds). The segment is 165 by 70 um (11 400 um2, the figure
power_segment.area_um2 of the sign-off run). doc/power_segment.png shows it.

![power_segment](../doc/power_segment.png)

The middle row holds the power devices: the high side in four blocks of 25 fingers, each in its own n-well
with an n+ ring on PVIN, interleaved with the low side in four blocks of 10 fingers, each inside a p+ ring on
PGND. Four metal3 straps run across the whole row (PVIN, LX, PGND, LX from the bottom), and via2 columns tie
each finger's source or drain to its strap. Each ring is tied to its strap where the strap crosses the
ring's sides. The high-side gates are joined by a metal2 bar over their top contacts, the low-side gates by
one over their bottom contacts.

The high-side drivers sit above the row and the low-side drivers below it, each with its NMOS in a p+ ring
and its PMOS in an n-well with an n+ ring. Between each driver row and the power row lies a channel of
metal5 trunks, one a net, with the gate strap (hs_gate or ls_gate) as the trunk next to the power row. Every
terminal reaches its trunk through a metal4 riser, and each trunk runs only between its own risers. The ports
are labelled at the left edge: PVIN, PGND and LX on their metal3 straps, HS_ON, LS_ON and EN on their metal5
trunks.

Magic extracts one transistor a finger, 194 in all, which would make every whole-circuit run evaluate
about 680 more PSP devices than the schematic. `make layout` therefore also extracts the segment
(`layout/extract.toml`) and joins the fingers of each block into one device with ng fingers and summed
junction areas (`tools/merge_fingers.tcl`). Both configurations simulate that netlist through their
`extracted` key, and the sign-off still checks it against the schematic and Magic's capacitance.

The configuration `signoff/power_segment.toml` holds the drawn segment to DRC, LVS and its stage-loss row,
with capacitance-only extraction. `signoff/morbuck.toml` simulates the extracted segment in every
whole-circuit testbench, so the schematic no longer carries estimated wire loads.

## Ports

Ports are as listed in doc/blocks.md, in the same order.

| cell | ports |
|---|---|
| power_segment | PVIN PGND LX HS_ON LS_ON EN |
| gate_timing | AVDD AGND CLK OFF TRIP FORCE_CCM RUN HS_ON LS_ON DCM_FLAG WIDE ILIM LX |
| input_decap | PVIN PGND |
| level_up | DVDD AVDD AGND IN OUT |
| level_up_static | DVDD AVDD AGND IN OUT |
| level_down | AVDD DVDD AGND IN OUT |

level_down does not use AVDD inside the cell. The port is kept so that the port list stays as in the table.

## Results

All figures come from the schematics with estimated wire loads, simulated through `signoff sim` with the
block benches in benches/blocks. The power stage bench runs open loop at a fixed OFF time with four
segments, the 22.5 ohm load and the board model (1 uF with 0.5 nH, two 1 nH bonds on each of PVIN and
PGND, 1 nH on LX).

| figure | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| dead time, HS off to LS on (gates at PVIN/2) | 0.43 ns | 0.56 ns | 0.29 ns | power_stage_tb |
| dead time, LS off to HS on | 0.54 ns | 0.74 ns | 0.40 ns | power_stage_tb |
| CLK to HS gate | 2.32 ns | 3.07 ns | 1.70 ns | power_stage_tb |
| HS on-resistance per segment | 4.87 ohm | | 3.39 ohm | power_stage_tb |
| LS on-resistance per segment | 3.79 ohm | | 2.93 ohm | power_stage_tb |
| switching charge per segment, LX open | 14.4 pC | 13.7 pC | 16.4 pC | power_stage_tb |
| efficiency near 1.8 V and 80 mA | 80.1% | 78.7% | 79.7% | power_stage_tb |
| peak HS VGS / VDS | 3.34 / 5.03 V | 3.03 / 4.61 V | 3.66 / 5.58 V | power_stage_tb |
| peak LS VGS / VDS | 3.44 / 3.29 V | 3.09 / 3.00 V | 3.81 / 3.57 V | power_stage_tb |
| LX undershoot below PGND | -1.74 V | -1.61 V | -2.00 V | power_stage_tb |
| PVIN ringing, peak from average | 139 mV | 98 mV | 220 mV | power_stage_tb |
| PVIN ringing, peak to peak, 150 mA square pulses | 329 mV | 327 mV | 334 mV | input_decap_tb |
| TRIP to LS_ON low | 0.47 ns | 0.65 ns | 0.36 ns | power_stage_dcm_tb |
| TRIP to LS gate low | 1.08 ns | 1.49 ns | 0.83 ns | power_stage_dcm_tb |
| level_up delay, rise / fall | 584 / 559 ps | 913 / 1082 ps | 405 / 359 ps | level_shift_tb |
| level_up high-time error | -25 ps | 168 ps | -46 ps | level_shift_tb |
| level_down delay, rise / fall | 197 / 527 ps | 301 / 882 ps | 131 / 347 ps | level_shift_tb |

level_up_static was measured on its own in level_shift_tb (`signoff sim benches/blocks/blocks.toml
level_shift_tb`, 2026-12-24, schematic), driving a feedback_divider leg and 20 fF from a kit inverter on
DVDD. The delays run from the input's 50% to the output's 50%, and the levels are read about 20 ns after
each edge.

| figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| delay, rise / fall | 2.11 / 2.27 ns | 2.59 / 5.20 ns | 1.55 / 1.36 ns |
| level held, high / low | 3.30 V / 0.6 mV | 3.00 V / 0.9 mV | 3.60 V / 0.4 mV |

The power_stage_tb rows of this table come from the testbench's earlier open-loop form, with a fifth segment
for the switching charge and the 22.5 ohm load. It now holds the output and prints the device peaks and
dead times of the next table. The ss_hot and ff_cold rows of power_stage_tb were simulated before the last change to the low-side gate
of gate_timing (the ZCD cut path), which moved the tt HS-to-LS dead time from 0.39 to 0.43 ns. The
output drifts in this open-loop bench, so the tt run delivers 1.77 V and 79 mA.

The switching charge is taken from a fifth segment on its own supply with its LX open. It contains the
gate charge of both devices and the drivers, and also the charge of the segment's own LX node, so it is an
upper bound for the gate charge. The efficiency counts PVIN and AVDD power and corrects for the change of
energy in the coil and output capacitor over the window. The on-resistance is the per-segment drain
voltage over the per-segment current at mid-phase. At ss_hot the fixed sampling times fall outside the
conduction phases, so those two figures are not given.

The DCM bench enables one segment, runs at 1.2 V into 60 ohm and sends TRIP while the low side conducts in
two cycles and once during the high-side pulse. LS_ON stays low after TRIP until the next edge, DCM_FLAG is
high 0.5 ns before and 1 ns after the edge that ends a tripped cycle, and it stays low for the cycle whose
TRIP came during the high-side pulse. A disabled segment's gates move by at most 0.18 V (LS) and 0.5 V
above PVIN (HS) through the Miller capacitance when LX switches.

### Device peaks and dead time

These runs hold the low-side driver of 40/80 um. The power stage testbench holds the output at 1.8 V and
sets the duty for a turn-off near 150 mA, with the bond wires of the board model. The power_stage testbench
of the configuration prints the smallest dead time of either edge over four segments in its second cycle, with
a gate counted as on beyond 0.6 V from its source (the typical threshold at 0.1 uA/um). eff_piece is
eff_1v8_80ma cut to 0.3 us, run outside the configuration with the extracted segment, either as Magic
writes it (one device a finger) or with the fingers merged, as the configurations now simulate it.

| figure | tt | ff_cold | testbench |
|---|---|---|---|
| coil current at the turn-off | 132 mA | 159 mA | power_stage_tb |
| high-side VDS peak (limit: supply plus 1.0 V) | 4.85 V | 5.24 V | power_stage_tb |
| LX undershoot below PGND | -1.55 V | -1.64 V | power_stage_tb |
| low-side gate kick below PGND | -0.31 V | -0.34 V | power_stage_tb |
| PVIN ringing | 0.14 V | 0.18 V | power_stage_tb |
| high-side VDS peak, merged fingers | 4.94 V | | eff_piece, merged |
| high-side VDS peak, one device a finger | 4.43 V | 4.75 V | eff_piece, Magic's netlist |
| low-side VGS peak | 3.45 V | 3.78 V | eff_piece, Magic's netlist |
| PVIN ringing | 0.15 V | 0.18 V | eff_piece, Magic's netlist |
| device margin (row device_peaks_*, at least 0) | -0.64 V merged, -0.13 V per finger | -0.15 V per finger | eff_piece |
| smallest dead time, either edge (at least 0.1 ns) | 0.320 ns | 0.211 ns (2 samples) | power_stage, merged |

The stage loss of four extracted segments (row stage_loss_1v8_80ma, at most 70 mW) is 22.4 mW at tt,
20.1 mW at ss_hot, 19.6 mW at ss_cold and 24.2 mW at ff_cold, from `signoff run
signoff/power_segment.toml` on the merged netlist. The ideal commands of that testbench give 88, 73, 80
and 101 mA at the four corners, because one duty serves all of them. Magic's netlist with one transistor a
finger gave 21.7, 19.6, 19.1 and 23.6 mW, within 3% of the merged one, and took 120 to 130 s a corner
against 14 to 18 s. Before the trunks were shortened the same testbench gave 26.4 mW at tt and 31.8 mW at
ss_hot.

## Problems met

**LX undershoot with the low-side gate held.** In the whole circuit at tt (Magic's netlist), LX falls in about 0.1 ns at each
high-side turn-off and then sits near -1.06 V for 0.3 ns until the low-side gate rises. With its gate at
PGND, the low side conducts the coil current in reverse at that voltage, because the kit's junction model
(IMAX near 2 mA) keeps the body diode from clamping. That floor is the whole excess, so a stronger hold
alone cannot meet the row: 3.3 V of supply, 0.05 V of ringing and 1.06 V give 4.43 V against 4.3 V
(-1.23 V and 4.94 V with the fingers merged). The
first low-side last stage of 20/50 um let the gate kick to -0.55 V, which moved the floor to -1.5 V and the
peak to 5.05 V in the power stage testbench. The last stage of 40/80 um holds the kick to -0.3 V (4.85 V in
the same testbench). Two more attempts were simulated. A high-side pull-up cut from 100 to 40 um slows the
LX fall enough for the present fixed dead time to overlap it (4.25 V at tt), but the high side then holds
1 V of VGS while the low-side gate passes 0.6 V, a negative dead time at the thresholds of the dead-time
row. A two-stage low-side driver (NAND of 6 um straight into the last stage) brings the low-side gate 0.1 ns
earlier but leaves 0.10 ns of dead time at tt and puts five times the load on LS_ON. Neither is kept. The
fix needs the dead time of that edge to end on LX, with the low-side driver's delay (about 0.5 ns from
LS_ON to 0.6 V on the gate) counted in it.

**Body diodes of single fingers.** The same 0.3 us at tt gives 4.43 V of high-side VDS on Magic's netlist
and 4.94 V on the merged one, with LX at -1.06 V against -1.23 V while the low-side gate is low. The
junction current limit IMAX of the model applies to each instance, so 40 fingers of the low side, each its
own instance, clamp with 40 times the current of one device of 40 fingers. The merged netlist behaves
like the schematic and does not rest on that effect, so the configurations simulate it.

**Magic's device generator and small metal.** The generator puts a via1 and a metal2 pad on every gate
contact, top and bottom, and each pad alone is under the metal2 area rule. Every device therefore gets a
metal2 bar across its gate contacts on both sides, the unused one short. Stacked vias drawn as contact areas
alone leave the middle metals under the area and end-cap rules, so each stack also paints a 0.4 um pad on
every metal it passes.

**A stale view in the layout folder.** `load power_segment` reads a .mag left by an earlier run, whose
generated subcells are not on disk, and the GDS writer then stops. The script deletes that view first.

**Wiring capacitance of long trunks.** With every metal5 trunk running across the whole segment, the
driver nets carried the capacitance of 165 um of wire. Each trunk now runs only between its own risers.

**MOS capacitors do nothing at the ringing frequency.** A first input_decap used 900 pF of hv gate
capacitance and 100 pF of MIM, and PVIN rang by about 1 V peak to peak. The kit model gives each MOS
instance roughly 35 ohm in series, whatever its width, finger count or length, so a 300 pF instance rolls
off near 15 MHz. The fast part is now cap_cmim, whose model has 55 mohm per instance. The MOS capacitor
stays as bulk only. To use MOS capacitance at 100 MHz you would need many small instances, which costs
simulation time.

**Resonance at twice the switching frequency.** 1 nF with the 1.5 nH of bonds and board capacitor
inductance resonates near 130 MHz, the second harmonic of 64 MHz. Undamped, the pulse train builds the
ringing up to ±0.5 V. The damped branch (600 pF behind 1.1 ohm) keeps the peak within 0.17 V in the decap
bench and 0.14 V in the stage bench.

**Input power at the supply source.** The 1 uF and the 10 nH supply lead ring at about 1.6 MHz, so in a
few hundred nanoseconds the average current of the ideal supply source is not the current taken by the
die. Take the input power at the board side of the PVIN bonds.

**Differential vectors in .meas.** In these runs `v(a,b)` in a `.meas` fails with "no such vector". Use
`par('v(a)-v(b)')` instead.

**Level shifter delay.** Wider input pull-downs made level_up slower, not faster, because the
standard-cell inverter that drives IN sees the larger gate. The delay is set by the fight between the
pull-down (1.08 to 1.32 V on an hv gate) and the cross-coupled PMOS, plus the buffer.

**Static shifter pull-up.** A first cut of level_up_static had its output PMOS at 1 um to charge the
leg switch faster (1.0 ns rise at tt). The falling edge then took 6.1 ns at tt, and at ss_cold the latch
never flipped: the output stayed at 2.48 V, because the source-driven pull-down, with only 1.08 V on its
gate, lost the fight to the wider PMOS. The PMOS is back at level_up's 0.4 um, which gives 5.2 ns at
ss_cold. The pull-down discharges the load through the DVDD inverter that drives IN, so that inverter
also sets the falling edge.

**ZCD cut-off latency.** With LS_ON taken from the ZCD latch output, TRIP reached LS_ON after 0.9 ns. The
latch set term then entered the low-side NAND directly, which gave 0.51 ns. That set term returns as soon
as LS_ON falls, while the latch output took five gates to hold LS_ON off, which is a race. The low-side
gate is now a NAND4 that takes the set term on its top input and the latch's own complement output, two
gates behind it. It gives 0.47 ns at tt, and LS_ON stays below 10 mV from 1 ns after TRIP to the next edge
at all three corners. The low-side driver adds about 0.6 ns more, so together with the comparator this is
above the 1.2 ns loop-delay budget.

## Open problems

- The device-peak rows are unmet at tt and ff_cold by 0.13 and 0.15 V (high-side VDS), see Problems met.
- The eff_piece figures at ff_cold above come from Magic's netlist with one transistor a finger (194
  against 24), before the merge, and took 240 s of CPU for 0.3 us. power_stage took 48 s a sample on that
  netlist (0.337 ns at tt, 0.225 ns at ff_cold) and takes 15 to 18 s on the merged one, so its 40 runs
  cost about 700 s.
- level_up misses the 0.5 ns delay target at tt (0.56 to 0.58 ns), and at ss_hot the high time grows by
  168 ps, close to the 0.2 ns limit.
- PVIN ringing at ff_cold is 220 mV from the average, above 0.2 V, and the HS VDS peak is 5.6 V there.
- The blanking time (0.7 ns at tt) is also the minimum on-time. With the skip filter the shortest HS_ON
  pulse is about 1.3 ns. The OFF from the comparator must fall within about 0.9 ns of the CLK edge at
  gate_timing, or the high-side pulse is cut to that minimum.
- Dead time at ss_hot is 0.74 ns on the LS-to-HS edge, above 0.6 ns. The delay chains scale with process
  and supply like the drivers do, so a delay that tracks them would be needed to hold 0.2 to 0.6 ns at
  every corner.

## Low-side turn-on on LX

gate_timing now turns the low side on once LX has fallen, and a fallback timer covers a high-side
turn-off with reverse current, when LX stays high. The LX sense is one NMOS gate, so LX never reaches a
junction of the control blocks. The dead time on that edge now ends on LX rather than on a fixed delay,
but the low-side command still passes the four stages of the segment driver after LX has fallen. In
power_stage_tb (open loop, tt and ss_hot, 2026-12-23) the HS-off to LS-on dead time at the power gates
is 0.86 ns at tt and 1.41 ns at ss_hot, against 0.43 ns and 0.56 ns with the fixed delay, and the LS-off
to HS-on dead time is 0.38 ns and 0.48 ns (0.54 ns and 0.74 ns before). In a 0.45 us piece of the
1.8 V, 80 mA testbench at tt, LX falls 0.10 ns after the high-side gate passes PVIN/2, the low-side gate
follows 0.85 ns later, and LX stays under -0.5 V for 0.97 ns in every cycle (lowest -1.75 V), where the
fixed delay left it there for about 0.25 ns. That time costs efficiency at every load. It can only be
shortened in the segment driver: an LX-qualified last stage, with the earlier stages started by the
high-side turn-off, would end the dead time within one stage delay of LX falling.

## LX-qualified low-side last stage (not kept)

A segment driver whose low-side last stage turns on through a 360 um PMOS with its gate on LX was built,
drawn and run, and then taken out again. gate_timing raised LS_ON one gate after HS_ON fell, so the first
three stages of the low-side driver switched while the high side was still turning off, and a 10 um
fallback PMOS, gated by an inverter on the high-side gate, turned the low side on when LX stayed high.
The high-side last stage was widened to 40/300 um and the segment grew to 163 by 75 um.

It was not kept, because the state change broke. In the state_change testbench at tt (signoff sim of
2026-12-24, schematic blocks) the output fell only from 1.8 to 1.44 V during the 64 cycles of forced CCM
and then kept falling at the load's 0.6 V/us to 1.03 V at 2.3 us, so the stage no longer delivered
current once forced CCM ended, and the settling row had no value. The same testbench with the earlier
driver settled in 1.09 us. The cause was not found in the time available. The zcd_trim testbench at tt
also moved from 18.6 mA to 27.7 mA of residual, and power_stage_dcm_tb stopped with a time step too small
at its first step. The figures below are those of the design as it was built.

The dead time of that edge is set by the physics of the edge. LX starts to fall when the high-side gate is
about 0.6 V from PVIN, and it takes 0.07 to 0.09 ns to reach PGND. A low-side gate that reaches 0.6 V
before LX has reached PGND gives less than the 0.1 ns of the dead time row, and one that comes later
lets LX fall to the reverse-conduction floor of the low side (about -1.2 V with the gate at PGND, lower
with the gate kicked below PGND). The weak ML2N places the low-side turn-on between the two.

#### Results

| figure | tt | ss_hot | ff_cold | testbench |
|---|---|---|---|---|
| HS-off to LS-on dead time, segment 0 | 0.168 ns | 0.226 ns | | power_stage_tb |
| LS-off to HS-on dead time, segment 0 | 0.346 ns | 0.499 ns | | power_stage_tb |
| high-side VDS peak | 4.01 V | 3.87 V | | power_stage_tb |
| LX undershoot below PGND | -0.73 V | -0.88 V | | power_stage_tb |
| device margin (at least 0) | 0.18 V | 0.13 V | | power_stage_tb |
| smallest dead time, 10 samples (at least 0.1 ns) | | 0.242 ns | 0.112 ns | power_stage |
| high-side VDS peak | 4.61 V | 4.63 V | | eff_1v8_80ma |
| device margin (at least 0) | -0.31 V | -0.63 V | | eff_1v8_80ma |
| efficiency (77.2% tt and 74.2% ss_hot before) | 78.1% | 76.8% | | eff_1v8_80ma |
| high-side VDS peak | | 4.17 V | | eff_1v2_20ma |
| device margin (at least 0) | | -0.17 V | | eff_1v2_20ma |
| efficiency (54.4% at ss_hot before) | | 56.7% | | eff_1v2_20ma |
| stage loss, four segments (at most 70 mW) | 24.1 mW | 20.4 mW | 28.1 mW | segment_loss |

power_stage_tb is the block testbench with the schematics (signoff sim of 2026-12-24, output held at
1.8 V, 112 mA at the tt turn-off and 84 mA at ss_hot). power_stage, eff_1v8_80ma and eff_1v2_20ma are the
configuration's testbenches with the extracted segment (signoff sim of 2026-12-24). The stage loss is from
`signoff run signoff/power_segment.toml` of 2026-12-24 (ss_cold 20.4 mW), which also passed DRC, LVS and
the open gate strap fault. power_stage gave 0.112 to 0.151 ns over its 10 samples at ff_cold and 0.242 to 0.266 ns at ss_hot. The stage
loss rose from 22.4 mW at tt, mostly from the gate charge of the wider high-side pull-up and the LX sense.

The block testbench meets the device-peak limits at tt and ss_hot, and the whole circuit does not. In a
copy of eff_1v8_80ma at ss_hot with this design (run outside the configuration on 2026-12-24), the coil
current at the turn-off is 140 mA, against 84 mA in the block testbench. LX falls about 0.1 ns after the
high-side gate passes PVIN/2, while ML2N is still pulling ls_3 down (1.4 V), so the 40 um pull-down still
holds the low-side gate. The gate is kicked to -0.21 V, LX reaches -1.62 V, and the low-side gate passes
0.9 V 0.1 ns after the LX minimum. LX stays below -0.5 V for about 0.2 ns at that edge, where the
LX-ended turn-on through gate_timing left it there for about 1 ns. The same copy of an earlier state of
this design (with the resistor) gave -1.52 V, and every cycle from 0.3 us on peaks at 4.4 to 4.6 V of
high-side VDS. The turn-on waits on ls_3, whose delay does not shrink with the coil current, while the LX
fall does.

#### Attempts

Every attempt below changed only the segment's drivers. Unless a row says otherwise the runs are copies of
the power_stage_tb deck with the schematic netlists (tt, ss_hot or ff_cold), and of the power_stage deck
at ff_cold without mismatch, run outside the configuration on 2026-12-23.

| attempt | dead time, HS off to LS on | high-side VDS peak | LX minimum |
|---|---|---|---|
| 1. LX sense in the pull-up, 80 um with 80 um, high-side pull-up 100 um | 0.046 ns tt | 4.77 V tt | -1.48 V tt |
| 2. LX sense and pull-up 160 um each | 0.027 ns tt | 4.10 V tt | -0.82 V tt |
| 3. as 2 with a high-side pull-up of 200 um | 0.100 ns tt | 4.18 V tt | -0.90 V tt |
| 4. LX sense 240 um, pull-up 80 um, high-side pull-up 300 um | 0.075 ns ff_cold | 3.84 V tt | -0.56 V tt |
| 5. as 4 with an rppd of 2 by 1 um in the LX sense gate | 0.112 ns ff_cold | 4.96 V ff_cold, 4.29 V ss_hot | -1.39 V ff_cold |
| 6. LX sense 360 um, pull-up 100 um, ML2N 1.5 um, no resistor | 0.222 ns ff_cold | 4.74 V ff_cold | -1.16 V ff_cold |
| 7. as 6 with ML2N 3 um | 0.079 ns ff_cold | 4.22 V ff_cold | -0.69 V ff_cold |
| 8. as 7 with ML2N 2.6 um and an rppd of 2 by 0.5 um | 0.117 ns ff_cold | 4.51 V ff_cold, 4.18 V tt, 3.93 V ss_hot | -0.93 V ff_cold |
| 9. 8 with a wider high-side taper and a 5 um rsil in place of the rppd, in the schematic and drawn | 0.124 ns ff_cold (block), 2 of 10 samples failed in power_stage | 4.15 V tt, 3.96 V ss_hot, 4.37 V ff_cold (block); 4.53 V tt and ss_hot (eff_1v8_80ma) | -1.54 V ss_hot (eff_1v8_80ma) |
| 10. 9 without the resistor, ML2N 2.35 um | 0.112 ns ff_cold, 10 samples | 4.61 V tt, 4.63 V ss_hot (eff_1v8_80ma) | |

Attempt 9 ran as the block testbench through signoff sim (2026-12-23) and in the configuration
(power_stage with 10 samples and eff_1v8_80ma at tt and ss_hot, 2026-12-24). In
two samples at ff_cold the operating point did not converge, with a singular matrix at an internal node
of the rsil, and other samples failed when the resistor was made 10 um long. Without the resistor every
sample converged, so attempt 10 has none and gets the same delay from a weaker ML2N. In attempt 5
and in the first attempts the low-side gate was kicked to -0.5 to -0.7 V by the LX fall while its
pull-down was already off, which is what drove LX to the floor.

## Dead time testbench after the delayed set

With the PWM latch set at a delayed clock copy and the low side turned on once LX has fallen, the power
stage testbench read -14.5 ns of dead time on every sample at ss_hot (signoff sim of 2026-12-23). Cause:
at ss_hot the first cycle's low side turned on only 0.1 ns after the start of the measurement window, so
that edge was taken as the second cycle's, and the run ended before the second cycle's low side had turned
off. Fix: the low-side edge is looked for after the second cycle's OFF edge, and the run goes 4 ns into the
third cycle. The smallest dead time over 10 samples is then 0.15 ns at ff_cold and 0.23 to 0.37 ns at the
other corners, with 0.86 to 1.4 ns on the high-side-off edge, which the LX-ended turn-on lengthens.
