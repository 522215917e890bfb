# Pulse skipping and width hysteresis

## Design

The PWM latch in gate_timing is no longer set at the clock edge. A set window opens at the CLK rising
edge and closes about 3.1 ns later, and the latch is set only once OFF has fallen inside it. The high-side
pulse therefore starts when the PWM comparator has recovered from the ramp reset, which takes 0.8 ns to
2 ns after the edge depending on how far VC sits above the ramp valley. When OFF is still high as the
window closes, the cycle is skipped and the high side gets no pulse at all. The ZCD latch is cleared by
the same set, so in a skipped DCM cycle it stays set and the low side stays off.

A pulse record latch is cleared between 0.4 ns and 0.8 ns after every CLK rising edge and set by any
high-side request. A cycle that ends with the record still clear sets DCM_FLAG, whatever the ZCD latch did.
The clear starts after the flag latch has closed and ends before the comparator can release OFF.

The ZCD latch output reaches the flag latch through one-sided delay filters, so DCM_FLAG needs a
minimum idle time between the ZCD trip and the next CLK rising edge. With WIDE low the short filter
applies. With WIDE high the long filter is added. Both filters return at once when the latch clears.

The error amplifier clamp now holds VC about 100 mV under VALLEY. The VC sense device is one eighth of
the VALLEY sense device, so the pair balances well below VALLEY. The ramp never reaches the clamp
level, so a clamped VC always skips.

The skip filter is unchanged. Because the latch is set only when OFF falls, the shortest low pulse of the
latch is now about 1 ns (OFF rising at the clock edge), and the filter leaves a high-side off time of
about 0.5 ns at 96.7% duty. Shorter off pulses are swallowed as before.

## Ports

| cell | ports |
|---|---|
| gate_timing | AVDD AGND CLK OFF TRIP FORCE_CCM RUN HS_ON LS_ON DCM_FLAG WIDE |
| error_amp | AVDD AGND VREF SS FB VC VALLEY RUN IB (unchanged) |

WIDE is high at AVDD level while all four segments are enabled (the level-shifted en3).

## Results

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

## Problems met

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

## Open points

- Every figure is at tt only. The comparator recovery and the set window both slow down at ss_hot, and
  the window must stay longer than the recovery at 100 mV above VALLEY.
- With RUN low, VC now rests 50 mV to 110 mV under VALLEY instead of 28 mV above it, so the first cycles
  after RUN rises are skipped until the loop lifts VC.
- The high-side pulse now starts 0.8 ns to 2 ns after the CLK edge instead of at a fixed blanking, so
  VC sits somewhat higher for the same duty.
- The error_amp figures in notes/loop-blocks.md other than gain, gm and bandwidth were taken with the
  previous clamp.
- The HS on-resistance sample time in power_stage_tb must move later to stay inside the conduction phase.
