# Power stage blocks

## Design

The stage is four copies of power_segment driven by one gate_timing. Each segment holds a high side of
sg13_hv_pmos (980 um, 100 fingers, L 0.4 um) and a low side of sg13_hv_nmos (360 um, 40 fingers,
L 0.45 um), both at the kit's minimum hv length. The low-side body is on PGND and the high-side n-well on
PVIN. Each gate has its own tapered driver on PVIN and PGND: a NAND2 with EN followed by four inverters
on the high side and three on the low side, with a taper near x4 and a last stage of 40/100 um (high side)
and 20/50 um (low side). A segment with EN low keeps its high-side gate at PVIN and its low-side gate at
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

## Ports

Ports are as listed in doc/blocks.md, in the same order.

| cell | ports |
|---|---|
| power_segment | PVIN PGND LX HS_ON LS_ON EN |
| gate_timing | AVDD AGND CLK OFF TRIP FORCE_CCM RUN HS_ON LS_ON DCM_FLAG WIDE ILIM LX |
| input_decap | PVIN PGND |
| level_up | DVDD AVDD AGND IN OUT |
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

The ss_hot and ff_cold rows of power_stage_tb were simulated before the last change to the low-side gate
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

## Problems met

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

**ZCD cut-off latency.** With LS_ON taken from the ZCD latch output, TRIP reached LS_ON after 0.9 ns. The
latch set term then entered the low-side NAND directly, which gave 0.51 ns. That set term returns as soon
as LS_ON falls, while the latch output took five gates to hold LS_ON off, which is a race. The low-side
gate is now a NAND4 that takes the set term on its top input and the latch's own complement output, two
gates behind it. It gives 0.47 ns at tt, and LS_ON stays below 10 mV from 1 ns after TRIP to the next edge
at all three corners. The low-side driver adds about 0.6 ns more, so together with the comparator this is
above the 1.2 ns loop-delay budget.

## Open problems

- LX falls about 1.7 V below PGND during the HS-to-LS dead time before the low-side body diode and channel
  take the coil current. The HS then sees 5.1 V VDS at tt. A shorter HS-to-LS dead time or a faster
  low-side turn-on would reduce the time spent there. The peak itself depends on how the kit models the
  body diode, and it should be checked again on the extracted segment.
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
