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

The decision is read from d1 against sense, not against AGND. MTP has its source and body on sense and
its gate on d1, so it conducts once d1 is a threshold under sense, whatever the level of sense, and lifts
trip against a 5 uA sink. While MS carries more than its sink, it sits in its linear region and d1 stays
within about 0.1 V of sense. MS and MD are narrow (4 um by 0.8 um), so MS shows its starvation as a drop
early. The current of MTP is drawn from sense through the sampling switch, which lowers sense and starves
MS further, so the trip is regenerative. An inverter and the output NOR follow.

The replica current is one unit of 23 uA with four segments and two units with one or two segments. The
static threshold is about 230 mA (ss_cold) to 290 mA (ff_cold) with four segments, and the comparator's
delay at the testbench's ramp adds 30 to 45 mA, so the unit is sized to centre the trip on 300 mA over
the corners. With one or two segments the limit is lower, about 110 to 150 mA a segment.
One segment cannot reach 300 mA: a single high side leaves its linear region near 200 mA at tt and below 150 mA at ss_hot, and a
replica current scaled for 300 mA would never be reached by the replica itself, so the limit would never
trip. The width needs WIDE4 alone for that reason.

LX is sampled only after 1.3 ns of blanking from HS_ON rising, and sense is held at PVIN, the untripped
side, at all other times. ILIM is a NOR of the comparator and the blanking, so it is high only while the
high side is on and over the limit, and gate_timing holds the pulse off for the rest of the cycle.

The block takes its 10 uA from IB, which is the ZCD's bias line: the gate of the ZCD's PMOS diode. It needs
no IB output of its own from bias.

## Results

`benches/blocks/current_limit_tb.sp` holds three stages of four power_segment instances (one, two and four
enabled), each with its own current_limit, its own damped supply loop, a 100 nH coil with 1.34 ohm into
1.2 V, and turns the high side on at 2 ns for good, so the coil current ramps at 13 to 21 mA/ns until ILIM
rises. The figure is the coil current when ILIM crosses AVDD/2.

Results from `signoff sim benches/blocks/blocks.toml current_limit_tb` of 2026-12-23, schematic:

| coil current at ILIM (mA) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| one segment | 137 | 109 | 108 | 149 |
| two segments | 246 | 200 | 194 | 264 |
| four segments | 324 | 298 | 262 | 334 |
| ILIM during the blanking time (V) | 0.001 | 0.001 | 0.001 | 0.001 |

Four segments trip within 300 mA plus or minus 50 mA at every corner. The waveforms at ss_cold and ff_cold
(copies of the same deck with the internal nodes saved) show one clean ILIM edge with the high side held
on, ILIM low through the blanking time, and d1 within 0.3 V of sense up to about 200 mA.

### Attempts on the trip point

Each attempt below was run on a copy of the testbench deck with the four-segment stage alone, schematic,
2026-12-23, except the last, which is the signoff run above. The starting point was 355 mA at tt and
408 mA at ff_cold.

| attempt | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| d1 clamped by two NMOS diodes, first inverter kept | 350 | | | |
| d1 clamped by a PMOS with its gate on the sink bias | 352 | | | |
| trip PMOS from sense, body on PVIN | 324 | | | |
| trip PMOS from sense, body on sense, 2 um wide | 315 | 289 | 254 | 328 |
| as above, MS and MD 8 um wide | 325 | | | 340 |
| as above, MS and MD 16 um wide | 338 | | | 354 |
| as above, MS and MD 2 um by 0.4 um | 302 | 278 | 245 | 314 |
| as above, MS and MD 4 um by 0.8 um | 309 | 284 | 252 | 319 |
| 4 um by 0.8 um, replica unit raised to 23 uA (signoff run) | 324 | 298 | 262 | 334 |

The clamps of d1 only made its fall softer, because a diode clamp absorbs the excess current with a
logarithmic voltage and d1 then falls as slowly as before. A wider sensing pair was slower, because its
lower on-resistance keeps d1 close to sense for longer and its drain adds to d1.

## Whole circuit

The limit was wired into the top level (WIDE4 on en3_a, IB on ib_zcd) with the upper clamp of VC in place,
and copies of the converter's decks were run with VC, the ramp, ILIM, LX and the coil current saved. Every
run below is of 2026-12-23 or 2026-12-24 with the schematic blocks and the extracted power segment.

| change to 2.5 V at 90 mA, 1.5 us | ss_cold | tt | ff_cold |
|---|---|---|---|
| peak coil current | 252 mA | 325 mA | 326 mA |
| highest output after the change | 2.626 V (at the end, still rising) | 2.615 V | 2.568 V |
| mean output from 1.2 to 1.5 us | 2.555 V (2.2%) | 2.550 V (2.0%) | 2.498 V (0.07%) |
| last time outside 2.5 V within 1.5% | not settled | 1.46 us | 1.06 us |
| highest VC, ramp peak | 1.956 V, 1.790 V | 1.794 V, 1.800 V | 1.665 V, 1.875 V |
| cycles ended by ILIM | 14 | 11 | 17 |

The peak coil current stays under 350 mA, and the limit ends every third cycle or so while the output
rises, with one clean ILIM pulse in each and the high side off at once. At ss_cold the output takes 1 us
to rise, because the limit holds the coil current near 250 mA against the 90 mA load. When the output
reaches 2.5 V, the coil still carries about 200 mA, and VC comes down from the ramp peak at the
integrator's rate of about 0.5 V/us, so the output overshoots. At ff_cold the overshoot is 68 mV and the
output settles by 1.06 us. The start from reset at ff_cold (3 us, with the limit wired) peaks at 287 mA
in the coil, and its output ends at 1.206 V (mean from 2.7 to 3.0 us).

Attempts on the overshoot of the change to 2.5 V:

| attempt | run | figure |
|---|---|---|
| none, limit wired without an upper clamp | ss_cold | 2.67 V, VC wound up to 2.26 V |
| upper clamp 1.0 V above VALLEY | ss_cold, tt, ff_cold | 2.626, 2.615 and 2.568 V |
| upper clamp raised with AVDD, at the ramp peak at ss_cold | ss_cold | 2.632 V, VC held at 1.80 V |
| the same clamp | ff_cold | stopped with a time step too small at 0.38 us |

The clamp level does not set the overshoot, since VC at the ramp peak gives the same trajectory as VC
0.13 V above it. The overshoot row stays open with its best figure of 2.568 V (ff_cold), and the
regulation row is missed at ss_cold (2.2%) and reaches its 2% limit at tt. For that reason ILIM is held
low in the top level again. With ILIM held low and the upper clamp in place, the same change gives
2.514 V at ss_cold (0.56%, highest 2.529 V, coil peak 332 mA) and 2.513 V at tt (0.52%, highest 2.519 V,
coil peak 408 mA), where VC touches the clamp at 1.749 V during the rise. The next step is to release
the integrator while the limit acts, which needs ILIM as an input of error_amp, or a limit that reaches
300 mA at ss_cold in the converter, which shortens the limited rise.

## Problems met

- A first output inverter with a high trip point (strong PMOS) switched on d1 alone: d1 follows the sense
  node down by up to 1.5 V before the comparator decides, because MS stays in its linear region until it
  starves. With one segment the inverter tripped at 108 mA at ss_hot on the drop alone. The inverter now
  has a low trip point, so only a real decision, d1 near AGND, sets ILIM.
- The sampling switch drops about 50 mV at the 21 uA of MS, which moved the limit by 40 mA with four
  segments until the replica branch got a matched switch.
- The comparator's second stage was slow at the testbench ramp. The first inverter on d1 needed d1 to fall
  by more than 2 V at the 21 uA of the sink, which took about 5 ns after the static crossing (73 mA at tt,
  123 mA at ff_cold). The trip is now read from d1 against sense by a PMOS on sense (see the design above),
  which needs about 0.7 V of fall and pulls sense down once it conducts.
- The testbench stopped with a time step too small at the first step after the operating point at every
  corner (ngspice 45), with one undamped 0.5 nH supply loop shared by the three stages. Each stage now has
  its own loop, damped by 1 ohm, and the deck sets rshunt as the top level does.
- Windup in the whole circuit. With ILIM wired into gate_timing, the converter's change from 1.8 V at
  60 mA to 2.5 V at 90 mA at ss_cold (signoff sim of 2026-12-23, and a copy of its deck with VC, the
  ramp and ILIM saved) held the coil current near the limit, about 250 mA, for 0.4 us. The error
  amplifier had a lower clamp but no upper one, so VC wound up to 2.26 V against a ramp peak of
  1.79 V, the high side stayed on through whole cycles, and the output overshot to 2.67 V and was still
  above 2.6 V when the run ended at 1.5 us (regulation 6.0%, the 2.5 V change never settled). The error
  amplifier now has an upper clamp (notes on the loop blocks), and the limit is wired into the top level.
