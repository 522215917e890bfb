# Pulse skipping and width hysteresis

## Design

The PWM latch is set at a fixed point of every cycle, a copy of the CLK rising edge delayed by one
MIM-loaded inverter (about 1 ns at tt), whatever the duty. The set is dominant for a window of about
1 ns, so OFF, still high while the ramp resets and the comparator recovers, cannot cut the pulse; after
the window OFF or ILIM reset the latch for the rest of the cycle. The window is also the minimum on
time: HS_ON lasts 0.67 ns at tt when OFF is high as the window ends.

Whether a cycle gets a pulse is decided before the edge. pwm_comparator compares VC with VALLEY in a
5 uA pair (SKIP high while VC is under VALLEY), and gate_timing samples SKIP in a latch that is open
while CLK is low and holds from the rising edge. A sampled skip blocks the set, so the ZCD latch is not
cleared either and the low side stays off for the whole skipped cycle. In forced CCM the skip is
ignored, so every cycle gets at least the minimum pulse.

DCM_FLAG is captured from CLK rising until the set edge and held for a whole period, across the next
edge at width_select. It is set when the ZCD latch has been set for longer than the idle filter or when
the sampled skip is high. The skip sampled at an edge belongs to the cycle that starts there, so a
skipped cycle is counted one cycle early, which the 16-cycle window of width_select does not see. The
idle filter is one inverter into a MIM capacitor, and WIDE adds a second capacitor through an NMOS switch,
so the idle time is counted to the set edge, not to CLK.

The high side turns on after LS_ON has fallen and a dead time (ls_late_b). The low side turns on once LX
has fallen: a ratioed node is pulled down by an NMOS whose gate is LX while the high side was on
recently, and pulled up once LX is low. A fallback timer started by the high-side request turns the low
side on when LX stays high, which happens when the coil current is negative at the high-side turn-off.

In forced CCM the ZCD latch also requests the high side, so after TRIP (moved to the reverse threshold
by zcd_comparator) cuts the low side, the high side turns on after the dead time and carries the reverse
current until the next set.

## Results of the delayed set

Block testbenches in build/dev with the netlist that the schematic now gives (transistor ramp_generator,
pwm_comparator and gate_timing, VC at a fixed offset from VALLEY, HS_ON and LS_ON loaded by 60 fF),
2026-12-23:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| CLK to the PWM latch set | 0.99 ns | 1.62 ns | 0.83 ns |
| CLK to HS_ON rising, VC 400 mV over VALLEY | 1.98 ns | 2.80 ns | 1.47 ns |
| end of the set window (OFF ignored until then) | 1.97 ns | 2.84 ns | 1.43 ns |
| OFF falling after CLK, VC 400 mV over VALLEY | 1.18 ns | 1.61 ns | 0.95 ns |
| shortest HS_ON pulse, VC 30 mV over VALLEY | 0.67 ns | 0.98 ns | 0.48 ns |
| HS_ON pulses, VC 30 mV under VALLEY | none | not read | not read |
| DCM_FLAG idle threshold to the set, WIDE low | 1.10 to 1.20 ns | 1.59 to 1.70 ns | 0.78 to 0.89 ns |
| DCM_FLAG idle threshold to the set, WIDE high | 2.77 to 2.87 ns | 2.66 to 2.76 ns | 2.37 to 2.47 ns |
| dead time LS off to HS on, power gates (power_stage_tb) | 0.38 ns | 0.48 ns | |
| dead time HS off to LS on, power gates (power_stage_tb) | 0.86 ns | 1.41 ns | |

The duty with VC above the ramp peak is 100%, and with VC just under the peak about 88%, since the high
side cannot start before the set: duties between are reached by alternating cycles.

Problems met while tuning:

- With a set window of 0.5 ns the high side never turned on: the request passes the break-before-make
  chain (LS_ON falling, then ls_late_b) before HS_ON rises, which takes about 0.8 ns, so the window must
  be longer than that chain.
- The flag latch first closed on the slow MIM-loaded tap, so its NMOS stack weakened long before the set
  and both idle thresholds came out near 1.4 ns. A sharp inverted copy of the set edge (c1_b) fixed it.
- A 2 um switch to the WIDE capacitor let the filter node run ahead of the capacitor, adding only 0.1 ns;
  a 6 um switch gives the full delay.

## Results before the delayed set

The sections below describe the circuit in which the latch was set when OFF fell.

### Ports

| cell | ports |
|---|---|
| gate_timing | AVDD AGND CLK OFF TRIP FORCE_CCM RUN HS_ON LS_ON DCM_FLAG WIDE |
| error_amp | AVDD AGND VREF SS FB VC VALLEY RUN IB (unchanged) |

WIDE is high at AVDD level while all four segments are enabled (the level-shifted en3).

### Results

All figures are at tt (27 C, 3.3 V) from the schematics with estimated wire loads, through
`signoff sim benches/blocks/blocks.toml BENCH --corner tt`.

| figure | value | bench |
|---|---|---|
| HS on time per cycle, VC 50 mV under VALLEY, six cycles | 0 ns | pulse_skip_tb |
| DCM_FLAG after each of those cycles (lowest) | 3.30 V | pulse_skip_tb |
| HS on time per cycle, VC 100 mV over VALLEY (shortest) | 1.02 ns | pulse_skip_tb |
| DCM_FLAG after those cycles, no TRIP (highest) | 0 V | pulse_skip_tb |
| HS on time, VC 400 mV over VALLEY | 6.03 ns | pulse_skip_tb |
| HS off time, VC 930 mV over VALLEY | 0.51 ns (96.7% duty) | pulse_skip_tb |
| idle time that sets DCM_FLAG, WIDE low | 1.2 to 1.3 ns | dcm_idle_tb |
| idle time that sets DCM_FLAG, WIDE high | 2.8 to 2.9 ns | dcm_idle_tb |
| clamp, VC under VALLEY, RUN high, FB 100 mV over VREF | 97.5 mV | ea_clamp_tb |
| clamp with VALLEY forced to 0.66 V and 0.79 V | 97.4 mV, 97.6 mV | ea_clamp_tb |
| VC under VALLEY with RUN low, FB 100 mV over VREF | 109.8 mV | ea_clamp_tb |
| VC under VALLEY with RUN low, FB 100 mV under VREF (was 28 mV above) | 51.6 mV | error_amp_tb |
| error_amp DC gain, gm, unity gain into 1 pF | 81.0 dB, 1.55 mS, 62.9 MHz | error_amp_tb |
| dead time, HS off to LS on / LS off to HS on | 0.43 ns / 0.54 ns | power_stage_tb |
| CLK to HS gate (OFF falls 0.5 ns after the edge) | 2.98 ns | power_stage_tb |
| switching charge per segment | 14.4 pC | power_stage_tb |
| LS on-resistance per segment | 3.80 ohm | power_stage_tb |
| efficiency, output 1.74 V | 78.9% | power_stage_tb |
| PVIN ringing, peak from average | 121 mV | power_stage_tb |
| DCM_FLAG highest, CCM with WIDE high | 21 mV | power_stage_tb |
| TRIP to LS_ON low / to LS gate low | 0.47 ns / 1.08 ns | power_stage_dcm_tb |
| DCM_FLAG after a tripped cycle / HS-trip cycle / CCM cycle | 3.29 V / 0 V / 0 V | power_stage_dcm_tb |

The on and off times in pulse_skip_tb are taken from the average of HS_ON over each cycle, so edges count
half. The idle time is TRIP rising to CLK rising, both at AVDD/2, stepped by 0.1 ns. The flag changes
exactly once over the sweep for each setting.

In power_stage_tb the latch is now set when OFF falls, 0.5 ns after the edge, so the on time is about
0.3 ns shorter than before and the open-loop output drifts lower (1.74 V and 48 mA of coil current in the
window, against 1.77 V and 79 mA before). The HS on-resistance sample at 40% of the on time now falls
just after the HS turn-on, so its figure (4.43 ohm) is not valid. The dead times are unchanged.

The modulator testbench (ramp_generator, pwm_comparator and gate_timing, VC stepped) gives a duty of
21.5 %, 54.4 % and 93.0 % where VC above the ramp predicts 22.3 %, 54.7 % and 87.8 %. Near the top the
skip filter swallows the short off pulses.

The comparator alone (ramp_generator into pwm_comparator, VC through 10 kohm) releases OFF after the
CLK edge as follows.

| VC above VALLEY | OFF falls after CLK |
|---|---|
| 50 mV | never |
| 100 mV | 1.83 ns |
| 300 mV | 1.29 ns |
| 600 mV | 1.04 ns |
| 950 mV | 0.84 ns |

### Problems met

**The first set window was too short.** Its end came from one MIM-loaded inverter with a 2 ns ramp, and
the NAND stack stopped pulling down while that ramp was still near 1.5 V. At 100 mV above VALLEY, OFF
fell 2 ns after the edge and no cycle got a pulse. A second delay stage and an inverter now give a sharp
window end near 3.1 ns.

**The idle filters were 0.4 ns too slow.** With 5 um capacitors in the short filter, the WIDE-low
threshold came out at 1.7 ns and the WIDE-high threshold at 3.4 ns. Capacitors of 2.5 um bring them to
1.3 ns and 2.9 ns.

**The first clamp sizing went too far.** A sense device of 1/16 of the VALLEY device (10 um) put the clamp
156 mV under VALLEY, because the small device runs in moderate inversion and needs extra gate voltage.
One eighth (20 um) gives 97.5 mV.

**Operating point of gate_timing benches.** A bench with gate_timing and ideal sources failed gmin
stepping, source stepping and the transient operating point, with the previous netlist as well, and
ended with every node at NaN. A start with `uic` stopped with a timestep too small. The stacked gates
leave internal nodes floating at DC. `.option rshunt=1e9` (1 Gohm from every node to ground, a few nA)
lets gmin stepping converge, and `.nodeset` gives each latch a starting state.

**Control-block comparisons.** In an ngspice `.control` block, `>` redirects output to a file and `!=`
is not an operator. Use `gt` and `ne`.

**Run time.** The idle sweep (615 ns, two instances) did not finish in 15 minutes with a 5 ps step on the
shared machine. ngspice limits its internal step to the print step, so the bench uses 20 ps and takes
about 7 minutes.

### Open points

- Every figure is at tt only. The comparator recovery and the set window both slow down at ss_hot, and
  the window must stay longer than the recovery at 100 mV above VALLEY.
- With RUN low, VC now rests 50 mV to 110 mV under VALLEY instead of 28 mV above it, so the first cycles
  after RUN rises are skipped until the loop lifts VC.
- The high-side pulse now starts 0.8 ns to 2 ns after the CLK edge instead of at a fixed blanking, so
  VC sits somewhat higher for the same duty.
- The error_amp figures in notes/loop-blocks.md other than gain, gm and bandwidth were taken with the
  previous clamp.
- The HS on-resistance sample time in power_stage_tb must move later to stay inside the conduction phase.

## Whole-circuit pieces with the delayed set

`signoff sim signoff/morbuck.toml BENCH --corner tt`, schematic, 2026-12-23:

| testbench | before | after |
|---|---|---|
| eff_1v8_80ma efficiency | 77.69% | 76.09% |
| eff_1v8_80ma peak HS VDS / LX lowest in the 0.45 us piece | 5.01 V | 5.06 V / -1.75 V |
| eff_1v8_80ma CPU for 1.51 us | 578 s | 490 s |
| eff_1v2_20ma efficiency | 59.9% entered with one segment | 56.85% entered with four segments and the ccm setting |
| eff_1v2_20ma width in the window | (entered at one segment) | one segment, narrowed at 0.15 us |
| eff_1v2_20ma coil current, lowest / highest in the window | | -18.9 mA / 75.1 mA |

Entered with four segments, the 1.2 V, 20 mA point now narrows by itself, which it did not before
(55.7% with four segments throughout). The efficiency is 3 points under the one-segment entry of the
earlier circuit, which is about the loss of the longer HS-off to LS-on dead time (notes on the power
stage blocks, "Low-side turn-on on LX").

The same two testbenches at ss_hot: eff_1v8_80ma 73.45% (75.04% in the CI run before), eff_1v2_20ma
52.74% (56.85% before, entered then with one segment), narrowed to one segment at 0.15 us. At ss_hot
both outputs were still rising through the window (1.171 to 1.182 V and 1.757 to 1.800 V), so the stored
energy term carries part of the figure. The lowest coil current at 1.2 V was -26.0 mA.
