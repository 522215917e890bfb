# morbuck

morbuck is a synchronous buck converter hard macro on IHP SG13G2 that supplies the radio power amplifier of a
wearable chip. It converts 3.0 to 3.6 V into 1.2, 1.8 or 2.5 V at up to 90 mA, switching at a 64 MHz clock under
voltage-mode PWM. Light-load efficiency comes from two techniques. The power stage is split into four equal
segments, of which the width logic enables one, two or four. Below about 70 mA the low side is turned off at zero
coil current by a trimmed zero-current detector (ZCD), so the converter runs in DCM, and the type-III compensation
moves its first zero to suit the DCM plant.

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
 AVDD, DVDD, AGND, VOUT pin ─ pin_damping (damped decoupling, sense resistor)
```

## Results

All figures come from the schematics (before the power segment was drawn), from the `signoff run` of a clean-clone CI run
of 2026-12-23 on the circuit with pin_damping (commit "CI: cores from getconf"), over tt, ss_hot, ss_cold and
ff_cold, with the mismatch samples of the locked limits; the worst value and its corner. Two extra ngspice runs
outside CI shared the machine for most of that run. Settling figures come from the testbench's own
measurement, which averages the output over each clock period. Rows missed stand in `signoff/pending` with
their reason.

| row | limit | tt | worst over the corners | testbench | state |
|---|---|---|---|---|---|
| regulation_tt | at most 2% | 0.885% (1.189 V, 1.801 V, 2.500 V) | (tt only) | converter | met |
| regulation | at most 2% | 0.885% | 1.162% at ss_hot | converter | met |
| startup | at most 10 us | 2.83 us | 3.56 us at ss_hot | converter | met |
| efficiency_1v8_80ma (stretch 72%) | at least 62% | 77.7% | 75.04% at ss_hot | eff_1v8_80ma | met, stretch met |
| efficiency_1v2_20ma | at least 48% | 59.9% | 56.85% at ss_hot | eff_1v2_20ma | met |
| zcd_residual | at most 25 mA | 23.0 mA, worst of 10 mismatch samples | 38.5 mA at ss_hot; 20 of 40 samples over 25 mA | zcd_trim | missed at the slow corners (pending) |
| zcd_untrimmed | none | 37.2 mA | 47.7 mA | zcd_trim | printed |
| load_step_recovery | at most 1.0 us | 0.80 us | 0.90 us at ss_hot | load_step | met |
| state_change_settling | at most 2.0 us | stopped with a time step too small | 1.38 us at ss_hot, 1.06 us at ss_cold; tt and ff_cold stopped (ff_cold 0.69 us with reltol 1e-4, copies of the CI decks run outside signoff) | state_change | open at tt and ff_cold (pending) |
| phase_margin | at least 45 deg | 67.8 deg, worst of 6 cases | 61.4 deg at ff_cold, worst of 24 | loop_gain (transistor amplifier, averaged stage) | met |
| control_current | at most 2 mA | 1.42 mA from AVDD and DVDD, gate drive excluded | (tt only) | control_current | met |
| restart_droop (own row) | at least 1.764 V | 1.788 V | (tt only) | restart | met |
| no_load_vout (own row) | at most 1.224 V | 1.200 V | (tt only) | no_load | met |
| width_changes (own row) | at most 2 | 0 | (tt only) | width_sweep | met, but no narrowing at 2.5 V (pending) |
| setting_vc_step (own row) | at most 20 mV | not measured: no setting change | (tt only) | width_sweep | open (pending) |
| model_agreement, logic and flow rows | | not built yet | | | open (pending) |

Output levels over the corners in the same CI run (1.2, 1.8, 2.5 V settings): tt 1.189/1.801/2.500 V, ss_hot
1.214/1.800/2.500 V, ss_cold 1.186/1.802/2.499 V, ff_cold 1.196/1.800/2.499 V.

Peak voltages printed by the converter testbench (start, change to 1.8 V, change to 2.5 V), the worst of its
three runs at each corner in the same CI run (schematic):

| corner | high-side VDS | low-side VDS | high-side VGS | low-side VGS | PVIN ringing |
|---|---|---|---|---|---|
| tt | 5.62 V | 4.59 V | 3.46 V | 3.72 V | 0.43 V |
| ss_hot | 5.07 V | 4.42 V | 3.08 V | 3.25 V | 0.28 V |
| ss_cold | 4.86 V | 4.39 V | 3.10 V | 3.24 V | 0.27 V |
| ff_cold | 6.14 V | 4.65 V | 3.94 V | 4.18 V | 0.69 V |

The peaks come in the changes of state, LX ringing through its bond wire. At ff_cold the PVIN ringing of the
change to 2.5 V reaches the failing case of the plan review's R3; no row bounds these peaks yet, and they
stand open in `signoff/pending` (device_peaks_*). Each whole-circuit testbench now prints the smallest
margin to these limits (device_margin_v), and the rows device_peaks_* hold it at zero or above.

The CI run took 4142 s (69 minutes) from start to the last test line, against 7378 s before pin_damping
(notes on simulation cost); the budget of the specification is 30 minutes.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| PVIN, PGND | supply | 3.0 to 3.6 V | power stage, its drivers and input_decap, two bonds each |
| AVDD, AGND | supply | same rail as PVIN | control blocks only; AVDD decoupled to AGND and AGND to PGND (AC only) in pin_damping |
| DVDD | supply | 1.08 to 1.32 V | width_select and the low side of the level shifters |
| LX | output | | switch node, to the coil through a bond wire |
| VOUT | input | | output sense, through 100 ohm in pin_damping to the feedback divider and the compensation |
| VREF | input | 0.6 V | reference voltage |
| IBIAS | input | 10 uA into the pin | reference current, the only bias source |
| CLK | input | DVDD | 64 MHz clock, 50% duty |
| RST_N | input | DVDD | reset, active low, asserts at once and releases on a clock edge, holds the macro off |
| S1, S0 | input | DVDD | 00 1.2 V, 01 1.8 V, 11 2.5 V, 10 1.2 V |
| TRIM4 to TRIM0 | input | DVDD | ZCD offset code, static after production trim; switches the ZCD's trim sinks directly, without level shifters |

## Getting started

You need the tools that `.ci/run` checks for: ngspice 45 with d_cosim and Icarus (`ivlng`), Icarus Verilog,
xschem, Tcl, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the sign-off tool of the project. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Build the netlists, the logic and the drawn power segment (what a fresh machine needs after the tools of
`.ci/run`, with Magic for the layout):

    make all

Run the converter testbench at the typical corner:

    make converter

Run the project tests (this is the command that `.ci/run` calls after `signoff run`):

    make test

`bash .ci/run` builds everything from source, runs `signoff run signoff/morbuck.toml` over every corner and
then the project tests.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/src | cell descriptions, one leaf cell a file, from which `tools/schgen.tcl` writes the xschem schematics |
| xschem | the xschem schematics (generated, netlisted by the Makefile) |
| spice | the SPICE top level `morbuck` |
| layout | the Magic script that draws power_segment, and the script of its picture |
| rtl | width_select in SystemVerilog, and its d_cosim wrapper |
| benches | specification testbenches, the board fixture and block testbenches |
| tester | the production trim procedure for the ZCD |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | project tests and their cases |
| notes | design notes: each failure met, with its cause and fix |
| doc | block interfaces and the design review table |
