# Ramp generator and ZCD trim design notes

## Ramp generator

The ramp capacitor (0.66 pF cap_cmim) sits between RAMP and VBOT, and VBOT is an NMOS diode that carries the 50 uA charging current at all times. The reset switch shorts the capacitor itself, so the reset charge never leaves it and VBOT sees a constant current. VALLEY comes from a replica diode at one fifth of the size and current. The amplitude is the mirrored IB current over the capacitor, so it follows the MIM spread (10% each way) and not rsil.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| amplitude (V) | 1.02 | 0.89 | 1.14 |
| valley (V) | 0.729 | 0.786 | 0.666 |
| VALLEY output (V) | 0.713 | 0.756 | 0.660 |
| RAMP 1 ns after the clock edge, above the valley (mV) | 1 | 94 | 18 |
| RAMP above VALLEY while RUN is low (mV) | 26 | 28 | 26 |
| AVDD current (uA) | 100 | 97 | 105 |

These come from `benches/blocks/ramp_generator_tb.sp` with RAMP loaded by 30 fF and VALLEY by 40 fF.

Problems met:

- The gate edges of the reset switch kicked RAMP and VBOT together by about 1 V, and VBOT fell below the diode threshold. The pair is tied through the ramp capacitor and has almost no capacitance of its own to ground. A 2 pF capacitor on VBOT and a switch half as wide hold the kick to about 40 mV.
- The first reset pulse lasted 1.2 ns and cut into the ramp. The delay load was cut from 54 fF to 30 fF, which leaves about 0.8 ns.
- At ss_hot the reset has not finished 1 ns after the clock edge (94 mV left), because the switch sees a lower gate drive at 3.0 V. Widen the switch or the VBOT capacitor together if the PWM comparator needs a cleaner start of the ramp.

## ZCD trim

`tester/zcd_trim.tcl` is the production trim procedure. You pass it a measurement command that takes a code from 0 to 31 and returns the coil current at low-side turn-off in mA (negative for reverse current), one value for each case it measures. Every current rises with the code, since a higher code trips the detector earlier. The search drives the centre of the spread of the cases to zero: it brackets that zero between a code below it and one at or above it, guessing each next code by interpolation (by a nominal 1.5 mA a code until both ends of the bracket are measured), and returns the end of the bracket whose worst case is smaller, with its currents. On a straight table it measures three or four codes, against six or seven for a binary search. A measurement that fails, is empty or holds anything that is not a number stops the search with an error. The tests are in `tests/zcd_trim.test`.

`benches/zcd_trim.tcl` trims each mismatch sample at tt, 27 C and 3.3 V (the corner's header rewritten, seed kept) on the worse of 1.2 V and 1.8 V, then measures at the corner at both levels with the trimmed code and with the mid code 10000. At tt the trim runs are the corner's own, so the bench reuses them. Each measurement is one DCM cycle with one segment enabled and the PWM off pulse timed for a 20 mA average. The TRIM pins are driven at vdd_core, as the product's pins are. The bench holds gate_timing, four power_segment instances, zcd_comparator and bias, and its netlist carries only the cells named in the bench's `cell` key, so that key must list all four.

The figures of each design are in the notes on the ZCD.

Problems met:

- Starting the bench with `uic` rang the 1 nF decap against the bond wires, and the LS gate swung from -1.5 V to 4.6 V. The bench starts from an operating point, with the output held by a source through 1 ohm into 1 uF.
- Each ngspice start cost about 12 s of model loading, and a trim needs several runs. The bench drives one ngspice session per header through a pipe (`alterparam`, `reset`, `run`).
- RUN rises 2 ns before the first clock edge, and gate_timing turns the low side on at once, so the measured cycle starts with the coil near -16 mA after a short ZCD cut of its own. A measure of the first LS turn-off after a fixed delay caught that cut once the first edge moved earlier. The bench now takes the last LS turn-off in the window and checks that it comes after the HS pulse.
- A `.meas` cannot take another measurement's result as its `val`, so the ramp bench reads RAMP at a fixed time after the clock edge instead.
