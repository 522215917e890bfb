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

## Width sweeps through the DCM boundary

Each width sweep (width_sweep at 2.5 V, width_sweep_1v8, width_sweep_1v2) starts near steady state
from `.ic`, with the logic started in regulation at a chosen width, and moves the load once through the
DCM boundary of four segments and once through the end of DCM with the narrowed stage. The post script
prints each change of width with its time, load and new number of segments, and the VC step at each
change of the compensation setting. Every run below is `signoff sim signoff/morbuck.toml BENCH --corner
tt` on the schematic (extracted power segment) of 2026-12-23 or 2026-12-24, unless it is named a
piece. The three kept runs are the last of each testbench (2.5 V ended and 1.2 V ran on 2026-12-24).

### Results

| testbench | load path (mA) | width changes | VC step at each setting change | output | CPU (user) |
|---|---|---|---|---|---|
| width_sweep (2.5 V) | 30 down to 12, dwell, up to 46, dwell; four segments at the start | 2: four to two at 0.835 us (12.3 mA), two to four at 1.507 us (45.3 mA) | -11.79 mV, -62.58 mV | 2.381 to 2.573 V | 668 s |
| width_sweep_1v8 | two segments at the start, 50 up to 64 in 0.9 us, down to 24, dwell | 2: two to four at 0.569 us (56.2 mA), four to two at 1.788 us (25.2 mA) | -52.66 mV, -20.11 mV | 1.722 to 1.915 V | 609 s |
| width_sweep_1v2 | 52 down to 14, dwell, up to 60, dwell; four segments at the start | 3: four to one at 0.585 us (14.3 mA), one to two at 1.335 us (58.6 mA), two to four at 1.413 us (58.3 mA) | -9.10 mV, -47.68 mV | 1.115 to 1.252 V | 589 s |

Each run lasts 1.85 us, 5.55 us for the three. width_changes is met at 2.5 V and 1.8 V and missed at
1.2 V (3 against 2), and setting_vc_step is missed in all three (47.7 to 62.6 mV against 20 mV), each
time at the widening. device_margin_v is -0.23, -0.62 and -0.63 V, the LX undershoot of the pending
device-peak rows. At 1.2 V the stage widens in two steps 78 ns apart: once the output droops with one
segment, ea_high rises and the next DCM window picks two segments, and four cycles of CCM then pick four.
The same load path started at 40 mA (attempt 2) gives 2 changes, but four segments already flag DCM at
40 mA there, so the narrowing comes 0.15 us after the start and the sweep does not cross the boundary.

### Why the first sweep at 2.5 V kept four segments

A 0.6 us piece of the first deck at a fixed 22 mA (build/dev, tt, schematic, 2026-12-23, four segments)
shows the timing of each cycle once settled:

| figure | value |
|---|---|
| HS_ON rising after CLK | 1.60 ns |
| HS_ON high | 9.4 ns |
| TRIP rising after CLK | 14.0 ns |
| coil current, lowest (ZCD residual) | -24 mA |
| idle time, TRIP to the next set edge | 2.50 ns, growing to 2.60 ns by 0.47 us |
| DCM_FLAG | set from 0.47 us, with the idle time at 2.60 ns |

The high side no longer waits 3 ns for the ramp reset (notes on integration, "No DCM at 2.5 V"): with
the delayed set it starts 1.6 ns after CLK. The stage is in DCM at 22 mA, but the ZCD trips about 1 ns
after the zero crossing (the residual of -24 mA at 25 mA/ns), and that eats the idle time. In the whole
circuit the flag with four segments needs about 2.6 ns, which 22 mA only reaches as the output creeps
up. The first deck bottomed out at 22 mA, so it sat at the boundary for a moment only and never gave 16
flagged cycles in a row. The load range, not the circuit, kept it at four segments.

### Behaviour seen in the sweeps

- The loop follows the load slowly in DCM. With the load falling at 20 mA/us the on time hardly
  changed (coil peak 70 mA at 28 mA and 67 mA at 14 mA at 2.5 V), and the surplus raised the output
  by up to 1.8%. The flag comes only once VC has caught up, so the narrowing needs the load to dwell
  under the boundary for about 0.3 us plus the window.
- Once narrowed, the stage stays in DCM far above the narrowing point. The flag of two segments at
  1.8 V and of one segment at 1.2 V stayed set up to about 56 to 60 mA, where the coil current
  stops reaching zero, so the hysteresis is about 20 to 25 mA wide. At 1.8 V with two segments the
  coil peak stayed near 110 mA from 49 to 56 mA while VC rose 80 mV and the peak moved 1.2 ns later,
  and the output drooped about 2% before the widening. A 0.35 us piece at 55 mA with two segments,
  started with VC at 1.25 V (build/dev, tt, schematic, 2026-12-23), ran in CCM with a valley of
  about 0 mA and no flag, so the droop belongs to the slow approach, not to the steady state.
- ea_high was high throughout at 2.5 V and 1.8 V, so those sweeps narrow to two segments, and low at
  1.2 V, which narrows to one.
- The VC step at a setting change follows the error the loop carries. At the narrowing the output
  sits near its target and the step was 3.5 to 12 mV where the narrowing came during a slow fall or
  a dwell, and about 20 mV right after a fast fall. At the widening the output had drooped 1.3 to
  2.7% and VC fell 48 to 63 mV in the first cycle and about as much again in the next, which cut the
  coil current while the output was already low. At 1.2 V the output was still 5.5% low (1.134 V)
  at the end of the run, 0.44 us after the widening.

### Attempts

| attempt | load path (mA) | result |
|---|---|---|
| 1 | 2.5 V: 28 to 14 in 0.7 us, dwell 0.1 us, up to 38 in 0.8 us; 1.8 V: 34 to 18 to 46 the same way; four segments at the start | width_changes 1 each (four to two segments at 0.96 us and 16 mA, and at 0.15 us and 33 mA); no widening; vc_step_max_mv 8.88 and 7.36 |
| 2 | 1.8 V: 44 to 20 in 0.4 us, dwell 0.4 us, up to 62 in 0.4 us, dwell 0.55 us; 1.2 V: 40 to 14 to 60 the same way; four segments at the start | width_changes 2 each; vc_step_max_mv 61.16 (1.8 V) and 50.99 (1.2 V), both at the widening |
| 3 | up first and slowly, started narrowed: 1.8 V two segments 50 to 64 in 0.9 us, then to 24 in 0.35 us and a 0.5 us dwell; 1.2 V one segment 46 to 62 then 20; 2.5 V two segments 36 to 50 then 10 | 1.8 V (kept): width_changes 2, VC step 52.66 mV at the widening (0.57 us, 56 mA) and 20.11 mV at the narrowing; 1.2 V: width_changes 2, 39.68 mV, but the widening came at 0.13 us in the start transient; 2.5 V: widened at 0.16 us in the start transient and never narrowed in 0.5 us at 10 mA, with VC wound up to 1.55 V after the output drooped 3.5% near 45 mA |
| 4 | 1.2 V one segment 36 to 58 in 0.9 us, then 20; 2.5 V the path of attempt 2 (30 to 12 to 46) | 1.2 V: width_changes 5 (one to two segments at 0.15 us, back to one at 0.27 us, two at 0.52 us, four at 0.79 us, one at 1.73 us), VC step 25.73 mV; 2.5 V: width_changes 2 (four to two at 0.84 us and 12.3 mA, two to four at 1.51 us and 45.3 mA), VC step 11.79 mV at the narrowing and 62.58 mV at the widening (kept) |
| 5 | 1.2 V four segments 52 to 14 in 0.4 us, dwell 0.4 us, up to 60 in 0.4 us, dwell 0.55 us | width_changes 3, VC step 9.10 mV at the narrowing and 47.68 mV at the widening (kept) |

In attempt 4 at 1.2 V the stage went between one and two segments three times before it widened to
four. While narrowed, width_select chooses one or two segments again at the end of every DCM window
from the synchronised ea_high, so ea_high near its threshold moves the width back and forth with no
hysteresis of its own. The directed testbench asks for that choice ("one segment after a DCM window
without ea_high"), so the logic was left as it is. The sweep at 1.2 V therefore starts with four
segments. ea_high then stays low through the dwell and rises only as the output droops near 58 mA.

The first post script counted the edges of en1 and en3 apart. A change between one and four segments
moves both on the same clock edge and counted two, so a clean narrowing and widening would have given
4 against the limit of 2. The script now counts width changes, taking enable edges within one clock
period as one change, and every figure above comes from it.

Attempts 3 and 4 at 2.5 V also show that with four segments at 45 mA the output drooped
to 2.405 V (3.8% low) while VC rose at about 0.5 V/us and the coil peak stayed near 75 mA. The cause
was not read (the high-side gate and LX were not saved in the sweep).

### The logic counts two edges a clock cycle

The width logic narrowed earlier than its window allows: 9 to 10 cycles after the flag rose, not 18
(two synchroniser stages and 16 DCM cycles). A small ngspice deck with the same input bridge (adc_bridge,
in_low 0.4 V, in_high 0.7 V, 20 ps delays) feeding a counter in Icarus through d_cosim (build/dev, 2026-12-23)
shows why: every rising CLK edge reaches the logic as 0 to x and, 30 ps later, x to 1, and Verilog takes
both as a posedge. In every whole-circuit testbench the window of width_select is therefore 8 clock
cycles, the CCM run 2, the forced-CCM hold 32 and the start-up count 96. The wrapper of the logic must
hand it a clean clock, for example `clk === 1'b1`, or the bridge must have no undefined band. The width
sweeps above were run with the doubled counts.

The wrapper now takes every input as high only when it is known to be high. A two-source ngspice deck
with 0.5 ns clock edges then reaches RUN 7 clock periods after the reset release, against 4 before. The
three sweeps were run again at tt with the clean clock (signoff sim, schematic, 2026-12-24), the 1.8 V
sweep with its load falling 0.3 us sooner so that the narrowing, which now needs the full 16-cycle
window, lands in the run:

| testbench | width changes | narrowing | widening | VC step at the changes |
|---|---|---|---|---|
| width_sweep, 2.5 V | 2 | four to two segments at 0.976 us (17.9 mA) | two to four at 1.585 us (44.8 mA) | -11.28 mV, -79.87 mV |
| width_sweep_1v8 | 2 | four to two at 1.616 us (25.0 mA) | two to four at 0.616 us (56.9 mA) | -49.18 mV, -15.28 mV |
| width_sweep_1v2 | 2 | four to one at 0.726 us (14.6 mA) | one to four at 1.476 us (57.7 mA) | -13.00 mV, -62.09 mV |

At 1.2 V the widening now goes from one segment straight to four, because the four CCM cycles that
select four segments now come before the next DCM window could pick two. eff_1v2_20ma at tt, entered
with four segments, narrows at 0.288 us instead of 0.15 us and gives 59.6%.

### Open points

- setting_vc_step is missed at every voltage, at the widening. The change from the dcm to the ccm
  setting shorts the series segment of R2 while the loop carries the error of a drooping output, and
  VC falls 48 to 63 mV in the first cycle. A slower approach to the end of DCM would need more than the
  1.9 us each run may take, because the loop settles in about 0.3 us in DCM and the output still
  drooped 2% at 15 mA/us (attempt 3). Either the compensation must change its setting without a step
  (for example by holding the charge of the segment), or the width must widen before the output droops.
- With the doubled counts, width_changes at 1.2 V counted a two-step widening (one, two, then four
  segments). With the clean clock the widening goes straight to four segments; the re-selection by
  ea_high at every DCM window (attempt 4) is unchanged in width_select.
- At 2.5 V the stage is near its largest duty at 45 mA. A 0.35 us piece with four segments at 45 mA,
  started with VC at 1.50 V (build/dev, tt, schematic, 2026-12-24), shows the low side on across the
  clock edge until about 2.5 ns after CLK, HS_ON rising 3.0 ns after CLK and OFF rising 14.1 ns after
  CLK with VC at 1.54 V, so the high side conducts about 12 ns of the 15.6 ns period (77%). The output
  sat at 2.48 V while the coil current still rose (mean 36 to 52 mA over 0.19 us). In DCM the high side
  starts 1.6 ns after CLK, so the duty limit only bites once the coil current no longer reaches zero.
  The droop at 55 mA with two segments at 1.8 V, with VC rising while the coil peak stays put, was
  not explained.
- Only tt was run, as the rows ask.
