# Zero-current detector

## Design

The sense node follows LX through the sampling switch while LS_ON is high. The offsets are set by currents
into two matched rsil networks (4 kohm with one segment, 2 and 1 kohm with two and four, switched like the
stage): sense_top sits above the sense node by the trim current and a current from VOUT through a 19 kohm
rppd, and ref sits above PGND by a fixed 56 uA. A PMOS pair compares sense_top with ref. Its gates take no
current, so the sense resistors shift the level without dividing the signal, which the common-gate input
of the first comparator did (it saw LX through 2 kohm against its own 1 kohm). The pair has a 100 uA tail
and a mirror load, and its output o1 drives a low-threshold inverter and a NOR with the blanking delay.

The sampling switch closes only when the blanking time after LS_ON rising is over (ls_late). Until then
sense_top is held at AGND, below ref, so every pulse starts untripped, and o1 is held low. Clamping the
sense node to PGND instead placed sense_top above ref (the tripped side), and o1 charged up during the
blanking time and tripped the comparator at the end of it. Sampling from LS_ON itself passed the dead-time
dip of LX (near -1.1 V at ss_hot) to sense_top, which then needed most of a nanosecond to recover through
the 4 kohm network (attempt 2 below).

The trim units are NMOS sinks of 2 uA a unit, switched at their grounded sources by TRIM at DVDD level. The
sink diode has a series switch whose gate is on DVDD as well, so every unit and the diode see the same
switch drop, and the ratio of the units holds at 1.08 V. The summed sink current is turned around by a
PMOS mirror into sense_top, because the sinks on ref would have had no headroom: ref is only 56 mV with
four segments. The TRIM pins reach the comparator without level shifters, which removes five level_up
instances from the circuit.

FORCE opens the switch at the bottom of the reference network, so the 56 uA also flow through a 2.5 kohm
rsil and lift ref by about 140 mV. With four segments the comparator then trips at a reverse coil current
near -150 mA.

| figure (one segment, mid code 10000, 1.2 V) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| static threshold, 4 ohm low side (mA) | 26.7 | 26.3 | 22.1 | 24.5 |
| trip at the 12 mA/ns slope (mA) | 7.1 | 4.1 | 2.6 | 6.9 |
| threshold to TRIP (ns) | 1.63 | 1.85 | 1.63 | 1.46 |
| forced CCM threshold, 1 ohm low side, four segments (mA) | -138 | -181 | -135 | -108 |
| AVDD current (uA) | 251 | 247 | 247 | 255 |

These come from `benches/blocks/zcd_comparator_tb.sp`, which holds the low side at a fixed resistance, so
its figures in mA do not show the drift of the low side's resistance over the corners; zcd_trim does. The
forced CCM threshold in the converter is the lift of ref over the low side of four segments, about 1 ohm
at tt and 1.3 ohm at ss_hot, so it lies near -140 mA at both. The comparator replaces the first circuit's
383 uA, and the five trim shifters go, so the control current falls.

## Attempts on the residual

The first circuit reached 38.5 mA at ss_hot (notes on the ramp generator and ZCD trim, and the review
table). Each attempt below is `signoff sim signoff/morbuck.toml zcd_trim --corner C --samples 10`.

### Attempt 1: PMOS pair, VOUT term, trim on the worse of both levels

| corner | residual, worst of 10 (mA) | untrimmed, worst of 10 (mA) | CPU for 10 samples |
|---|---|---|---|
| tt | 2.1 and 2.9 on samples 1 and 2 (two-sample run) | 8.5 | 68 s for 2 samples |
| ss_hot | 30.9 (all 10 over 25) | 33.2 | 439 s |
| ss_cold | 16.5 | 19.5 | 471 s |
| ff_cold | 16.3 | 14.1 | 465 s |

At tt the trimmed code leaves about +2 mA at 1.2 V and -2 mA at 1.8 V. Over the corners the error moves in
proportion to VOUT: at ss_hot sample 1 reads -13.7 mA at 1.2 V and -27.0 mA at 1.8 V, at ss_cold -3.8 and
-16.5 mA, at ff_cold +11.7 and +15.6 mA. Two causes add up at ss_hot. The loop is slower: the comparator
takes 0.22 ns more than at tt and gate_timing with the LS driver about 0.4 ns more (TRIP to LS gate low
1.08 ns at tt, 1.49 ns at ss_hot, notes on the power stage), which at 18 mA/ns is about -11 mA at 1.8 V.
And the VOUT term is a current VOUT/RV from rppd against fixed bias currents: rppd is 10% high at the
slow corners and rsil, which carries both terms, 35% high at ss_hot, so the VOUT term loses about 9 mA at
1.8 V against the fixed reference term. A threshold that rises with the loop delay over the corners is
what is missing. No kit resistor gives it: every one is high at the slow corners, and rhigh's negative
temperature coefficient is outweighed by its 25% process spread at ss_cold.

### Attempt 2: sampling after the blanking time

A cycle of attempt 1 at ss_hot (sample 7, 1.8 V, code 10100, run with the waveforms saved) showed the
coil peaking at only 49 mA: the cycle starts at -16 mA after the bench's own short cycle at RUN, and the
HS pulse is timed from ideal slopes. The low-side phase then lasts under 3 ns. LS_ON rose while LX was still
at -1.1 V in the dead time, sense_top followed it to -0.5 V, and by the time it had recovered it was
already above ref. TRIP came 0.9 ns later at -2 mA and the LS gate fell at -31 mA. The sampling switch now
closes after the blanking time and the clamp holds sense_top until then.

| corner | residual, worst of 10 (mA) | untrimmed, worst of 10 (mA) | CPU for 10 samples |
|---|---|---|---|
| tt | 3.4 | 11.4 | 285 s |
| ss_hot | 31.0 (5 of 10 over 25) | 32.7 | 426 s |
| ss_cold | 17.3 | 18.7 | 498 s |
| ff_cold | 20.9 | 17.8 | 459 s |

At ss_hot the 1.8 V figure now falls in two groups, near -21 mA and near -31 mA, on neighbouring codes. The
waveforms of sample 9 (1.8 V, code 10010) show why. The coil peaks at 37 mA, so the threshold (about
25 mA) is crossed at 13.0 ns, just after sampling starts at 12.8 ns, and o1 has to rise from its held
level: TRIP follows at 14.4 ns, LS_ON falls at 14.8 ns and the LS gate at 15.6 ns with -31 mA in the coil.
That is 2.6 ns from the crossing to the LS gate, 1.4 ns in the comparator and 1.2 ns in gate_timing and
the LS driver. Where the crossing comes later in the low-side phase the comparator is already tracking and
the result is near -21 mA.

This is the best figure reached. What is left open:

- The loop delay is about twice the 1.2 ns of the plan at tt. gate_timing and the LS driver alone take
  1.08 ns at tt and 1.49 ns at ss_hot from TRIP, and o1 of the comparator must swing about 1 V on the
  pair's 50 uA.
- The bench's 1.8 V cycle at ss_hot delivers well under 20 mA (peak 37 mA against 67 mA for a cycle from
  zero current): the off pulse is timed from ideal slopes and the edge, while the HS starts about 2.6 ns
  after the edge at ss_hot and the coil starts at -16 mA. A cycle timed to the delivered 20 mA would give
  the comparator a longer low-side phase.
- The VOUT term is VOUT over an rppd resistor against fixed bias currents, so it loses about 10% at the
  slow corners (attempt 1).

## With the delayed-set gate_timing

The same ZCD in the integrated circuit, whose gate_timing now sets the PWM latch at a delayed clock copy and
turns the low side on when LX has fallen (signoff sim of zcd_trim, 10 samples a corner, 2026-12-23): worst
residual 18.6 mA at tt, 45.4 mA at ss_hot, 31.3 mA at ss_cold and 19.5 mA at ff_cold, untrimmed 25.8, 50.6,
37.7 and 8.7 mA. The slow corners are worse than with the earlier gate_timing (31.0 and 17.3 mA). Counting
the first circuit's fixed-offset ZCD (38.5 mA at ss_hot), that is the third recorded attempt, and the row
stays pending with the loop delay as its cause: the threshold crossing reaches the LS gate about 2.6 ns
later at ss_hot, against the 1.6 ns of the plan.
