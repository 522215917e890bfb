# morbuck datasheet

morbuck is a synchronous buck converter hard macro on IHP SG13G2 for the radio power amplifier of a wearable
chip. It converts a 3.0 to 3.6 V supply into 1.2, 1.8 or 2.5 V at up to 90 mA, switching at the 64 MHz clock
that you supply, under voltage-mode PWM. The power stage is split into four equal segments. The width logic
runs one, two or four of them, and below about 70 mA a trimmed zero-current detector (ZCD) turns the low side
off at zero coil current, so the converter runs in DCM with light-load losses that scale down with the load.
The coil (100 nH) and the output capacitor (100 nF) are off chip.

The figures of this datasheet come from four kinds of run, and each says which it is:

| source | what it is |
|---|---|
| extracted | whole-circuit transient, every block as transistors from its schematic and the four power segments from the extracted layout (capacitance only), the width logic in Icarus through d_cosim |
| schematic | a block testbench on the schematics |
| model | the real-number SystemVerilog model (model/morbuck_model.sv) with the parameters that its block testbenches measured at the same corner |
| flow | the width logic through the kit's stock OpenROAD flow |

Unless a figure names another run, it comes from the clean-clone CI run of 2026-12-26 on commit
"pending: startup_no_load_3v0 is expected met with the start-up window of width_select" (`signoff run signoff/morbuck.toml` over tt, ss_hot, ss_cold and ff_cold, listed in
spec/values.csv of that run). The plots were drawn by doc/plots/plots.tcl (`make plots`, with gnuplot) from
the same CI run and from the model records of `make model-curves` on its model bench's parameters. Minimum
and maximum are taken over the four corners, typical is tt (27 C, 3.3 V).

## Operation

```
 VOUT ──► feedback_divider ──FB──► error_amp ◄── soft_start ◄── VREF
          (leg from state)           │ compensation (ccm / dcm setting)
                                     VC ──────────► level_detector ── ea_high ──┐
 CLK ──► level_up ──► ramp_generator ──► pwm_comparator                          │ level_down
                                             │ OFF            S[1:0], RST_N ──► width_select (DVDD)
 LX ──► zcd_comparator ── TRIP ──► gate_timing ── DCM flag ── level_down ──►     │
        (TRIM[4:0], active width)            │ HS_ON, LS_ON                       │ EN[3:0], leg[2:0],
                                             ▼                                    │ dcm_mode, force_ccm
                                   power_segment x4 ◄──────── level_up ◄──────────┘
      PVIN ─ input_decap ─ PGND              │
                                     LX ──► coil ──► VOUT
```

At each rising clock edge gate_timing sets the PWM latch, and the high side turns on after the low side has
turned off and a dead time. The latch resets when the 1.0 V ramp crosses VC, the error amplifier's output,
and the low side then turns on as soon as LX has fallen. In DCM the ZCD ends the low side's conduction near
zero coil current, and LX rings at the output voltage until the next edge. When VC falls under the ramp's
valley, the cycle is skipped, so the converter holds its output with no load.

The error amplifier compares the feedback node with the lower of VREF and the soft-start ramp, through a
type-III network whose first zero moves down in the dcm setting. The output level is set by the divider's
bottom leg, selected by the state pins through the width logic.

### Width logic

width_select counts the DCM flags that gate_timing reports for each cycle. A cycle counts as DCM when the ZCD
tripped at least 1.2 ns (one or two segments) or 2.9 ns (four segments) before the next set edge of the PWM
latch (about 1 ns after the clock edge), or when the cycle was skipped.

| event | what the logic does |
|---|---|
| a full window of 16 DCM cycles | narrows to one segment, or to two when ea_high is set (VC more than 0.33 V above VALLEY), and selects the dcm setting |
| a window of 4 DCM cycles in the first 192 cycles after reset | narrows in the same way, so that the loop lands the soft start with the dcm setting: with four segments and the ccm setting the loop on the DCM plant is underdamped, and at no load it would run the output past its target |
| four cycles in a row without DCM | widens to four segments and selects the ccm setting |
| a state change (S1, S0 stable for two samples) | four segments, ccm setting, and 64 cycles of forced CCM, in which the low side may carry reverse current down to about -150 mA to pull the output down |
| the first state after reset | loads the state without a change event and without forced CCM, and starts with one segment |
| a state change in the first 192 cycles after reset | moves only the divider leg, because the soft start still holds the output below its target |
| RST_N low | every output at its reset value at once, both power switches off; release is taken at a clock edge |

A new enable acts at a clock edge, and a disabled segment holds both of its gates off. The two thresholds,
four CCM cycles against sixteen DCM cycles, give the hysteresis, so a load that sits at the DCM boundary does
not make the width toggle; in the first 192 cycles after reset, with four against four, it may. The logic bench (logic_selfcheck) checks these rules around the model; see
[Width logic verification](#width-logic-verification).

### Width logic verification

The logic bench (logic_bench, Icarus, 2026-12-25) runs width_select inside the real-number model and checks
every width change against the model's own DCM flags: a narrowing needs a window of 16 DCM cycles (4 in the first
192 cycles after the run starts), a widening 4 CCM cycles, a DCM window or a state change, and four segments must be on by the fifth CCM cycle. Its cases are a
slow load sweep through the DCM boundary in each state, load steps at 1.8 V, eight state changes with the
pins skewed in both orders, a reset in the middle of forced CCM and a 5 ns reset pulse between clock edges.
It ran 201 checks with no failure (row logic_selfcheck). The reset test drives every input unknown, asserts
reset, clocks four edges and then drives known inputs, and found no output bit unknown or floating (row
logic_reset). With the model's default parameters, which are the model bench's tt figures, the stage leaves
four segments at 44.5, 50.6 and 32.9 mA of a falling load and returns to four at 58.0, 61.0 and 39.4 mA of
a rising one at 1.2, 1.8 and 2.5 V; at 1.2 and 1.8 V it narrows on to one segment at 24.9 and 12.9 mA
(model, `signoff sim signoff/morbuck.toml logic_bench`, 2026-12-24, after the CI run).

width_select is also taken through the kit's stock OpenROAD flow to a routed layout, timed at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate (logic_flow, in the CI run named above, flow):

| figure | value |
|---|---|
| routing, DRC and antenna violations | 0 |
| worst setup slack at 64 MHz | 8.00 ns (slow corner) |
| worst hold slack | 0.121 ns (fast corner) |
| cells, fill left out | 280 (55 registers) |
| cell area | 5030 um2 |

The DRC of the routed block runs without the kit's global density rules, which apply to the filled chip.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| PVIN, PGND | supply | 3.0 to 3.6 V | power stage, its drivers and input_decap, two bonds each |
| AVDD, AGND | supply | same rail as PVIN | control blocks; AVDD is decoupled to AGND, and AGND to PGND for AC only, in pin_damping |
| DVDD | supply | 1.08 to 1.32 V | width_select and the low side of the level shifters |
| LX | output | | switch node, to the coil through a bond wire |
| VOUT | input | | output sense, through 100 ohm in pin_damping to the feedback divider and the compensation |
| VREF | input | 0.6 V | reference voltage |
| IBIAS | input | 10 uA into the pin | reference current, the only bias source |
| CLK | input | DVDD | 64 MHz clock, 50% duty |
| RST_N | input | DVDD | reset, active low. Hold RST_N low until PVIN, AVDD and DVDD are within their ranges and CLK runs; the macro has no power-on reset. |
| S1, S0 | input | DVDD | 00 and 10 give 1.2 V, 01 gives 1.8 V, 11 gives 2.5 V |
| TRIM4 to TRIM0 | input | DVDD | ZCD trim code, static after the production trim |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| PVIN, AVDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| junction temperature (corners simulated) | -20 | 27 | 85 | C |
| clock frequency | | 64 | | MHz |
| load current | 0 | | 90 | mA |
| coil | | 100 nH, 1.34 ohm in series | | |
| output capacitor | | 100 nF, ESR 5 mohm | | |
| input capacitor on the board | | 1 uF | | |
| VREF | | 0.6 | | V |
| IBIAS | | 10 | | uA |

The testbenches place the macro on the board fixture of benches/board.spice: one 1 nH bond wire of 50 mohm
on each of LX, AVDD, AGND, DVDD and VOUT, two on each of PVIN and PGND, and 5 nH of supply trace to the
1 uF capacitor. The corners are tt (27 C, 3.3 V), ss_hot (85 C, 3.0 V), ss_cold (-20 C, 3.0 V) and ff_cold
(-20 C, 3.6 V), with the kit's worst (ss) or best (ff) resistor and capacitor corners.

## Electrical characteristics

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| output error, mean | 1.2, 1.8 and 2.5 V, converter runs; 1.2 V over the last 0.3 us of the 4.0 us start run | 0.65 | 0.84 | 1.19 | % | extracted |
| output error, mean | 2.5 V, 90 mA, 3.0 V supply at every corner | 0.34 | 0.49 | 0.78 | % | extracted, regulation_3v0 |
| start-up time to within 2% | reset release at 1.2 V, 20 mA, judged over the 4.0 us start run alone | 1.80 | 2.39 | 3.39 | us | extracted |
| start-up overshoot, period mean | same | 0.28 | 0.30 | 0.61 | % | extracted |
| start-up time to within 2%, no load | reset release at 1.2 V, 1.2 uA, 3.6 V supply at tt and ff_cold, 3.0 V at ss_hot and ss_cold, judged over a 3.0 us run | 1.28 | 1.45 | 1.73 | us | extracted, start_no_load |
| highest output after a start into no load, period mean | same | 1.1986 | 1.1991 | 1.2070 | V | extracted, start_no_load |
| state change settling | 1.8 to 1.2 V at 60 mA, S1 first | 1.16 | 1.16 | 1.34 | us | extracted |
| state change settling | same, S0 first | | 1.16 | | us | extracted, tt only |
| reverse coil current in a state change | same | 148 | 150 | 156 | mA | extracted |
| efficiency | 1.8 V, 80 mA | 74.0 | 77.0 | 77.9 | % | extracted |
| efficiency | 1.2 V, 20 mA, DCM, one segment | 54.1 | 59.7 | 63.7 | % | extracted |
| load step recovery to within 1% | 1.8 V, 30 to 90 mA in 10 ns | 0.75 | 0.86 | 0.91 | us | extracted |
| peak coil current | start and changes to 1.8 and 2.5 V | 292 | 429 | 509 | mA | extracted |
| control current, AVDD and DVDD | switching, gate drive excluded | | 1.38 | | mA | extracted, tt only |
| output at no load, highest | 1.2 V, 3.6 V supply, 1.2 uA, entered in regulation at 1.2 V | | 1.2240 | | V | extracted, tt only, no_load in the CI run of 2026-12-25 on commit "regulation_3v0: a 100 ps step ceiling, since with 0.2 ns its run at ss_hot stopped at a clock fall with a time step too small"; this CI run saw no pulse in the 1.2 us window and read 1.1998 V |
| lowest output after a 0.5 us reset pulse | 1.8 V, output charged | | 1.791 | | V | extracted, tt only |
| phase margin | 1.2, 1.8, 2.5 V at 10 and 90 mA | 58.8 | 68.0 | 98.1 | deg | schematic loop_gain, averaged stage |
| phase margin | 2.5 V at 10 and 90 mA, 3.0 V supply | 52.4 | 64.6 | 79.2 | deg | schematic loop_gain, averaged stage |
| coil current at LS turn-off after trim | 1.2 and 1.8 V at 20 mA, 10 samples | 10.1 | 18.6 | 45.4 | mA | extracted segment, zcd_trim |
| dead time at the power gates | four segments, 10 samples | 0.15 | 0.23 | 0.40 | ns | extracted segment, power_stage |
| output error from amplifier, divider, sense resistor | 10 samples | 0.05 | 0.67 | 0.76 | % | schematic ea_match |

The typical efficiency at 1.8 V and 80 mA is the stretch figure of the specification (72% at tt). Where the
table gives one corner, the testbench runs at tt alone.

### Output ripple and noise

For the amplifier it supplies, the ripple and the noise of the output matter most.

| state | load | ripple at tt (mV p-p) | over the corners (mV p-p) | source |
|---|---|---|---|---|
| 1.2 V | 20 mA, DCM, one segment | 34.9 | 28.6 to 34.9 | extracted, eff_1v2_20ma |
| 1.8 V | 60 mA, four segments | 32.8 | 32.8 to 35.6 | extracted, model bench |
| 1.8 V | 80 mA, CCM, four segments | 31.2 | 30.9 to 40.4 | extracted, eff_1v8_80ma |
| 2.5 V | 90 mA, CCM, four segments | 28.6 | 28.6 to 40.4 | extracted, converter (change to 2.5 V, last 8 cycles) |

The ripple is taken at the board's output node over the last 16 cycles of each run (8 for 2.5 V), and it
holds what is left of the run's slow settling. The charge ripple of the 100 nF is only about 2.5 mV. The
capacitor's 0.3 nH of ESL turns the change of the coil's slope at each edge (about 33 mA/ns at 1.8 V) into
a step of about 10 mV, and the rest has not been taken apart. A capacitor with less ESL lowers it.

The output noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise comes from `.noise` of the loop in loop_gain: the transistor error amplifier, the
divider, the compensation network and the bias, with the loop closed around the averaged (noiseless) power
stage. The noise of VREF and IBIAS is yours and is not included; VREF noise reaches the output multiplied by
the divider ratio (2, 3 and 4.17) within the loop bandwidth. The switching ripple, the ZCD and the PWM
comparator are not part of this estimate.

| state | load | noise 100 Hz to 10 MHz | density at 1 MHz | source |
|---|---|---|---|---|
| 1.2 V | 10 mA, dcm setting | 43.7 uV rms | 20.4 nV/sqrt(Hz) | schematic, loop_gain at tt |
| 1.2 V | 90 mA, ccm setting | 72.8 uV rms | 39.3 nV/sqrt(Hz) | same |
| 1.8 V | 10 mA, dcm setting | 47.5 uV rms | 19.2 nV/sqrt(Hz) | same |
| 1.8 V | 90 mA, ccm setting | 83.5 uV rms | 45.4 nV/sqrt(Hz) | same |
| 2.5 V | 10 mA, dcm setting | 49.8 uV rms | 14.4 nV/sqrt(Hz) | same |
| 2.5 V | 90 mA, ccm setting | 94.6 uV rms | 51.7 nV/sqrt(Hz) | same |

Over the four corners the integrated noise lies between 37.4 and 109.6 uV rms, the highest at ss_hot, 2.5 V
and 90 mA (loop_gain of the CI run, schematic).

![output noise](output_noise.png)

## Efficiency

![efficiency at 1.2 V](efficiency_1v2.png)
![efficiency at 1.8 V](efficiency_1v8.png)
![efficiency at 2.5 V](efficiency_2v5.png)

The curves are the model's, swept up from 1 to 90 mA with a 12 us dwell at each load, at each corner with the
parameters that the model bench measured at that corner (`make model-curves`). The points are the transistor
runs at the same corners: 80 mA at 1.8 V (eff_1v8_80ma), 20 mA at 1.2 V (eff_1v2_20ma) and 60 mA at 1.8 V (the
transistor run of the model bench). Efficiency counts the power from PVIN, AVDD and DVDD, with the energy left
in the coil and the output capacitor over the window taken into account.

Against the other transistor points, the model's curves lie within 1.9 points at 1.8 V and 80 mA (76.8,
75.9, 77.6 and 76.9% against 77.0, 74.0, 76.1 and 77.9% at tt, ss_hot, ss_cold and ff_cold). At 1.2 V and
20 mA they lie within 1.4 points at tt, ss_hot and ff_cold, but 5.0 points low at ss_cold (58.7% against
63.7%), so read the model's light-load curves at the slow corners with that margin. At ss_hot the model
runs two segments at 20 mA where the circuit runs one.

At 2.5 V the slow corners run from a 3.0 V supply, and there the model keeps four segments and the ccm
setting at every load. The ZCD's delay leaves the low side on into a reverse current of tens of milliamperes,
and the high side's pulse must make up for it, so the trip comes too late in the cycle for a DCM flag. This
follows the ZCD residual at the slow corners (see [ZCD trim](#zcd-trim)); no transistor run at 2.5 V and a
slow corner covers it.

The step in each curve is the width logic at work. Going up, the logic widens to four segments as soon as
DCM flags stop; going down it narrows only after a full window of DCM, so the widths differ between the two
sweep directions near the boundary.

## Dynamic behaviour

![start-up](startup.png)

The output starts from reset on the soft start, which charges 5 pF with 3.3 uA at first; a degenerated
pair steers 3 uA of it away over the 0.4 V below VREF, so SS passes VREF at about 0.09 V/us and the
reference lands on VREF over about 1 us. As the coil current falls under the DCM boundary, the width logic
narrows to one segment and the dcm setting after four DCM cycles (its start-up window), and the step of VC
at that change ends the pulses with the output within about 0.6% of its target. Into no load the start settles within
2% at every corner, from 3.6 V at tt and ff_cold and from 3.0 V at the slow corners, after 1.28 to 1.73 us,
and the highest period mean is 1.2070 V (0.59%, ff_cold); since pulse skipping cannot take charge back,
the output then stays near its peak until the loop pulses again (start_no_load, extracted, in the CI run
named above). At 20 mA the output first comes within 2% 1.45 to 2.06 us after the reset release, then sags after
the narrowing, to 2.6% low at ss_hot (3.03 us) and 2.4% low at tt, and rises again. The start-up time and
overshoot hold over the 4.0 us start run alone: in it the output stays within 2% from 3.39 us at ss_hot and
from 1.80 to 2.39 us at the other corners, but when it ends the output still rises at every corner, at
ss_hot from 1.1888 V (0.93% low) at 22 mV/us (period means of the converter run, extracted), so the run does
not show where the output settles, and the 1.2 V output error above is read from a level still moving. The
left plot is the transistor start at 1.2 V and 20 mA over the four corners (extracted, converter), the right plot the
model's start at 2.5 V and 20 mA (`make model-curves`), too long a run for the transistor testbenches.

![load step](load_step.png)

The load steps from 30 to 90 mA in 10 ns at 1.8 V (extracted, load_step).

![state change](state_change.png)

The state pins change from 1.8 V to 1.2 V at 60 mA at 0.3 us with S1 first at every corner (extracted,
state_change), and with S0 first at tt alone (extracted, state_change_s0_first), because the width logic
takes the pins on two clock samples and no corner changes which order it sees. Forced CCM pulls the output
down through the low side, with reverse coil current down to 156 mA at ff_cold.

## Loop

![loop gain](loop_gain.png)

The loop gain is taken at the VOUT sense pin around the averaged stage, with the transistor error amplifier
and compensation, at each state at 10 mA (DCM, one segment, dcm setting) and 90 mA (CCM, four segments, ccm
setting) (schematic, loop_gain at tt). The duty
is taken against the ramp's amplitude and start as ramp_generator gives them at the corner, and VC is held
under TOP. The crossover is near 2.1 to 2.2 MHz in CCM and 0.3 to 0.7 MHz in DCM. The worst phase margin
over the corners is 58.8 degrees (ff_cold, 2.5 V, 10 mA), and 52.4 degrees from a 3.0 V supply (ff_cold,
2.5 V, 10 mA).

| element | value | sets |
|---|---|---|
| R1 | 40 kohm | input resistor, with the 100 ohm sense resistor |
| R3, C3 | 7.76 kohm, 2.56 pF | zero near 1.3 MHz, pole near 8 MHz |
| R2, C1 | 21 kohm, 5.8 pF | zero near 1.3 MHz |
| C2 | 0.3 pF | pole near 25 MHz |
| R2 segment | 115.5 kohm | first zero near 0.2 MHz in the dcm setting |

## Device stress

The kit rates its sg13_hv devices at 3.0 V on VGS and VDS (the safe-operating-area parameters of its model
cards), below the 3.6 V of the supply range, so every power device runs above the kit's rating at the top of
the supply. The design's own bounds are the corner's supply plus 1.0 V on |VDS|, the supply plus 0.3 V on
|VGS| and 0.3 V of PVIN ringing. Peaks of the converter testbench (extracted, worst of its two runs):

| corner | high-side VDS | low-side VDS | high-side VGS | low-side VGS | PVIN ringing |
|---|---|---|---|---|---|
| tt | 5.71 V | 4.26 V | 3.47 V | 3.68 V | 0.42 V |
| ss_hot | 5.20 V | 4.05 V | 3.09 V | 3.25 V | 0.30 V |
| ss_cold | 5.05 V | 4.17 V | 3.12 V | 3.25 V | 0.30 V |
| ff_cold | 6.21 V | 3.79 V | 3.90 V | 4.14 V | 0.62 V |

These exceed the design's bounds. At each high-side turn-off LX falls below PGND before the low-side gate has
risen, and because the kit's junction model turns linear above 2 mA the body diode barely clamps, so the low
side conducts the coil current in reverse with LX near -1.3 V for 1.6 to 1.8 ns a cycle. Only the restart and
no-load runs keep a positive margin (0.11 and 0.30 V). Treat the stage as unproven for reliability until this
is fixed.

## ZCD trim

![ZCD trim](zcd_trim.png)

The ZCD's threshold is trimmed once, at production test, at 27 C and 3.3 V. The tester runs the converter at
20 mA at 1.2 V and at 1.8 V, measures the coil current at the low side's turn-off for a code on TRIM4 to TRIM0,
and searches the 32 codes for the one that puts the two cases' currents either side of zero with the smallest
worst case (tester/zcd_trim.tcl). Each code raises the threshold by 8 mV on LX, about 2.1 mA with one segment
at tt (design values: one 2 uA trim unit into the 4 kohm one-segment network, over R_LS of the model's
parameter table below). The search brackets the zero of the centre of the two currents and interpolates, so
it needs four to six measurements. Program the code it returns into the TRIM pins and keep it static.

The plot shows every code that the search measured for the 10 mismatch samples at tt (extracted segment,
zcd_trim of the CI run). After trim the worst current over the samples is 18.6 mA at tt, but the comparator
and the low-side driver are slower at the slow corners, so the residual grows to 45.4 mA at ss_hot and 31.3 mA
at ss_cold, over the 25 mA of the specification. Several tt samples trim to the top code (11111), so the trim
range leaves no margin upward.

## Real-number model

model/morbuck_model.sv is a real-number SystemVerilog model of the converter for simulations of
milliseconds. It instantiates width_select unchanged and computes each clock cycle of the stage from its
equations:

| quantity | equation (per cycle, period T) |
|---|---|
| duty | D = (VC - VALLEY) / V_RAMP, a pulse of at least 1 ns, none when VC is under VALLEY |
| rising current | di/dt = (VIN - VOUT - i (R_HS/N + R_PKG + R_L)) / L for D T |
| falling current | di/dt = -(VOUT + i (R_LS/N + R_PKG + R_L)) / L until the low side turns off |
| low-side turn-off | 1.2 ns after TRIP, which comes T_ZCD after the current falls to I_ZCD = (-V_ZCD + K_ZCD (VOUT - 1.8 V) + 8 mV (trim - TRIM)) / R_LS, and not before T_BLANK after the high side's turn-off |
| DCM | the low side turns off before the edge; the rest of the current returns through a body diode |
| output | C dVOUT/dt = i_mean - I_LOAD |
| conduction loss | P_C = (R_HS/N) i_HS,rms^2 + (R_LS/N) i_LS,rms^2 + R_L i_rms^2, the low side outside the dead time |
| gate-charge loss | P_G = N Q_G VIN f |
| switching loss | P_SW = E_SW f N / 4 |
| dead-time loss | P_DT = V_DT i_peak T_DT f |
| control loss | P_CTRL = I_AVDD VIN + I_DVDD VDVDD |
| loop | type-III network around the error amplifier of gain A_EA, its three capacitor voltages as state; VC held between VALLEY - 15 mV and VALLEY + V_RAMP + 60 mV, the upper clamp at the ramp's peak |
| soft start | dSS/dt = 0.06 V/us + min(0.49 V/us, (0.62 V - SS) / 0.86 us); the reference is VREF - V_SHARE ln(1 + exp((VREF - SS) / V_SHARE)), the smooth lower of SS and VREF, V_SHARE = 50 mV |

N is the number of segments in force, f the clock frequency and R_PKG the bond wires of the pins. The
parameters come from block testbenches at the corner you simulate; the model bench measures them at each
corner of the CI run and writes them to model_params.txt in its run folder:

| parameter | meaning | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| R_HS | on-resistance of one segment high side (ohm) | 4.864 | 7.497 | 6.312 | 3.340 |
| R_LS | on-resistance of one segment low side (ohm) | 3.862 | 5.235 | 3.643 | 2.974 |
| Q_G | charge from PVIN for one segment's gates a cycle (pC) | 13.42 | 11.87 | 11.50 | 15.43 |
| T_DT | time a cycle with LX under -0.3 V at 60 mA (ns) | 0.963 | 1.634 | 1.287 | 0.503 |
| V_DT | drop that gives the dead-time power at the peak current (V) | 0.768 | 0.731 | 0.723 | 0.822 |
| E_SW | switching energy of the four-segment stage a cycle (pJ) | 22.7 | 15.7 | 19.8 | 21.3 |
| T_ZCD | ZCD delay from the threshold to TRIP (ns) | 1.673 | 1.902 | 1.667 | 1.497 |
| V_ZCD | ZCD threshold on LX, one segment, 1.8 V, code 10000 (mV) | -240.8 | -266.7 | -208.7 | -208.9 |
| K_ZCD | change of that threshold with VOUT (V/V) | 0.213 | 0.257 | 0.190 | 0.175 |
| T_BLANK | LS command to TRIP with the current already under the threshold (ns) | 1.593 | 1.927 | 1.644 | 1.376 |
| I_AVDD | AVDD current of the control blocks while switching (mA) | 1.462 | 1.346 | 1.365 | 1.554 |
| I_DVDD | DVDD current (nA) | 70 | 93 | 37 | 21 |
| A_EA | error amplifier DC gain | 11169 | 10378 | 11624 | 11299 |
| TRIM | trim code of the runs | 16 | 16 | 16 | 16 |

Each parameter is a plusarg (`+R_HS=...`), and the model prints the values it uses. A testbench drives
clk, rst_n, s and trim like the pins, and vin, vcore and iload as reals; it reads vout, il, vc, p_in, p_out,
the enables and the DCM flag. model/efficiency_tb.sv runs one operating point, and model/curves_tb.sv the load
sweep and start-up of `make model-curves`.

The model agrees with the transistor circuit at 1.8 V and 60 mA within 3 points of efficiency at every
corner (row model_agreement):

| corner | transistor | model | agreement | segments, transistor and model |
|---|---|---|---|---|
| tt | 76.46% | 75.20% | 1.26 points | 4 and 4 |
| ss_hot | 74.88% | 74.97% | 0.10 points | 4 and 4 |
| ss_cold | 76.77% | 76.57% | 0.20 points | 4 and 4 |
| ff_cold | 76.46% | 76.91% | 0.46 points | 4 and 2 |

The transistor figure is the whole circuit (extracted segments) over 48 cycles after 0.75 us, entered with
four segments, the ccm setting and VC near its level, with the energy left in the coil and the capacitor
taken into account. The model figure is its efficiency testbench over 5 us after 15 us. Both come from the
model bench of the CI run.

The model leaves out the ringing of LX and PVIN, the device peaks, the current limit (held low in the
circuit) and the ramp's spread over the corners. Its delay from TRIP to the low side's gate is the design
value of 1.2 ns at every corner, because at ss_hot the low side's gate rises only in the last nanosecond of
the cycle and a trip cannot be placed in its conduction. Its DCM flag follows the cycle's computed trip
time. At 1.8 V and 60 mA the trip falls within a few tenths of a nanosecond of the flag's 2.9 ns threshold,
and at ff_cold the model narrows to two segments where the circuit keeps four, with efficiencies that still
agree within 0.5 point. At 1.8 V and 20 mA the model's equations put the low side's turn-off at about
+8 mA with the tt parameters, where zcd_trim measured -15.1 to -25.8 mA at code 10000 over its ten tt
samples (CI run of 2026-12-24).
The comparator's delay grows when the sensed level sits only tens of millivolts beyond the threshold as the
blanking ends, and the model's single delay does not follow that.

## Layout

![power_segment layout](power_segment.png)

One power_segment is 165 by 70 um (11 407 um2, `signoff run signoff/power_segment.toml` in the CI run). The
high side lies in four blocks of 25 fingers interleaved with the low side in four blocks of 10 fingers, with
each driver's last stage beside its gate strap, and the low side's source and body on a PGND ring. DRC and
LVS pass. The rest of the macro is not drawn yet; its blocks are simulated from their schematics.
