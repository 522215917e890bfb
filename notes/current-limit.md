# Peak current limit

## Design

current_limit compares the drop of the high side with the drop of a replica that carries a known current.
The replica is four sg13_hv_pmos of 1 um by 0.4 um in series, gates on PGND and bodies on PVIN, as the
driver holds an enabled high side. In series they behave as one segment scaled by 1/3920, and because each
device sees a quarter of the drop, the stack follows the short-channel high side over the corners where a
single long device does not:

| replica at the drop of one segment carrying 75 mA | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| drop of the segment (V) | 0.395 | 0.655 | 0.528 | 0.263 |
| current of four 0.5 um by 0.4 um devices in series (uA) | 11.35 | 11.33 | 11.69 | 11.75 |
| current of one 1 um by 4 um device (uA) | 8.10 | 8.86 | 10.03 | 7.24 |

A common-gate PMOS pair senses it: the diode MD sits below the replica and takes the replica current from
a sink, and MS sits on the sampled LX with a matched sink. When the high side's drop exceeds the replica's,
MS starves and d1 falls. A matched PMOS in the replica branch copies the drop of the sampling switch.

The replica current is one unit of 21 uA with four segments and two units with one or two segments, so
the limit is 300 mA with four segments and about 150 mA a segment below that. One segment cannot reach
300 mA: a single high side leaves its linear region near 200 mA at tt and below 150 mA at ss_hot, and a
replica current scaled for 300 mA would never be reached by the replica itself, so the limit would never
trip. The width needs WIDE4 alone for that reason.

LX is sampled only after 1.3 ns of blanking from HS_ON rising, and sense is held at PVIN, the untripped
side, at all other times. ILIM is a NOR of the comparator and the blanking, so it is high only while the
high side is on and over the limit, and gate_timing holds the pulse off for the rest of the cycle.

The block takes its 10 uA from IB, which is the ZCD's bias line: the gate of the ZCD's PMOS diode. It needs
no IB output of its own from bias.

## Results

`benches/blocks/current_limit_tb.sp` holds three stages of four power_segment instances (one, two and four
enabled), each with its own current_limit, a 100 nH coil with 1.34 ohm into 1.2 V, and turns the high side
on at 2 ns for good, so the coil current ramps at about 21 mA/ns (tt) until ILIM rises. The figure is the
coil current when ILIM crosses AVDD/2.

| coil current at ILIM (mA) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| one segment | 142 | 111 | 109 | 169 |
| two segments | 259 | 208 | 199 | 298 |
| four segments | 355 | 304 | 277 | 408 |
| ILIM during the blanking time (V) | 0.001 | 0.001 | 0.001 | 0.001 |

With four segments the limit misses 300 mA within 50 mA at tt (355 mA) and at ff_cold (408 mA). The replica
tracks the high side within 3% in the DC comparison above, so most of the spread is the comparator's
delay at the ramp of the testbench: d1 has to
fall by more than 2 V, at the 21 uA of the replica branch, before the output stage switches. At ff_cold the
ramp is also the steepest (3.6 V supply). A faster second stage, or a lower static threshold where the
ramp is steep, is the next step.

## Problems met

- A first output inverter with a high trip point (strong PMOS) switched on d1 alone: d1 follows the sense
  node down by up to 1.5 V before the comparator decides, because MS stays in its linear region until it
  starves. With one segment the inverter tripped at 108 mA at ss_hot on the drop alone. The inverter now
  has a low trip point, so only a real decision, d1 near AGND, sets ILIM.
- The sampling switch drops about 50 mV at the 21 uA of MS, which moved the limit by 40 mA with four
  segments until the replica branch got a matched switch.
- Windup in the whole circuit. With ILIM wired into gate_timing, the converter's change from 1.8 V at
  60 mA to 2.5 V at 90 mA at ss_cold (signoff sim of 2026-12-23, and a copy of its deck with VC, the
  ramp and ILIM saved) held the coil current near the limit, about 250 mA, for 0.4 us. The error
  amplifier has a lower clamp but no upper one, so VC wound up to 2.26 V against a ramp peak of
  1.79 V, the high side stayed on through whole cycles, and the output overshot to 2.67 V and was still
  above 2.6 V when the run ended at 1.5 us (regulation 6.0%, the 2.5 V change never settled). Without the
  limit the coil current rises higher and the output reaches 2.5 V before VC has wound up. ILIM is held
  low in the top level until VC has an upper clamp near the ramp peak, or the limit releases the
  integrator; the cell and its block testbench stay as built.
