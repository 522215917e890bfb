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
```

## Results

Figures at the typical corner (tt, 3.3 V, 27 C), each from `signoff sim signoff/morbuck.toml BENCH --corner tt`
run on 2026-12-22, on the schematics (no layout is drawn yet). Settling figures come from the same runs'
waveforms through the testbench's own measurement, which averages the output over each clock period. The
slow and fast corners are run by `signoff run` in CI; rows missed there stand in `signoff/pending`.

| row | limit | figure at tt | testbench | state |
|---|---|---|---|---|
| regulation_tt, regulation | at most 2% | 0.90% (1.189 V, 1.801 V, 2.499 V) | converter | met at tt |
| startup | at most 10 us | 2.81 us | converter | met at tt |
| efficiency_1v8_80ma (stretch 72%) | at least 62% | 77.7% | eff_1v8_80ma | met at tt |
| efficiency_1v2_20ma | at least 48% | 59.8% | eff_1v2_20ma | met at tt |
| zcd_residual | at most 25 mA | 23.0 mA, worst of 10 mismatch samples | zcd_trim | met at tt; 38.5 mA at ss_hot, missed |
| zcd_untrimmed | none | 37.2 mA, worst of 10 samples | zcd_trim | printed |
| load_step_recovery | at most 1.0 us | 0.80 us (1.19 us with the ripple) | load_step | met at tt |
| state_change_settling | at most 2.0 us | 0.95 us, worst of both pin orders | state_change | met at tt |
| phase_margin | at least 45 deg | 67.7 deg, worst of 6 cases | loop_gain (transistor amplifier, averaged stage) | met at tt |
| control_current | at most 2 mA | 1.42 mA from AVDD, gate drive excluded | control_current | met at tt |
| restart_droop (own row) | at least 1.764 V | 1.787 V | restart | met at tt |
| no_load_vout (own row) | at most 1.224 V | 1.200 V | no_load | met at tt |
| width_changes (own row) | at most 2 | 0 | width_sweep | met, but no narrowing at 2.5 V (open) |
| setting_vc_step (own row) | at most 20 mV | not measured: no setting change | width_sweep | open |
| model_agreement, logic and flow rows | | not built yet | | open |

Peak voltages printed by the whole-circuit testbenches at tt: high-side |VDS| up to 5.6 V and low-side |VDS|
up to 5.4 V in the changes of state (LX ringing through the bond wire), |VGS| up to 3.7 V, PVIN ringing up to
0.45 V. They are printed, not yet bounded by a row.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| PVIN, PGND | supply | 3.0 to 3.6 V | power stage, its drivers and input_decap, two bonds each |
| AVDD, AGND | supply | same rail as PVIN | control blocks only |
| DVDD | supply | 1.08 to 1.32 V | width_select and the low side of the level shifters |
| LX | output | | switch node, to the coil through a bond wire |
| VOUT | input | | output sense, top of the feedback divider |
| VREF | input | 0.6 V | reference voltage |
| IBIAS | input | 10 uA into the pin | reference current, the only bias source |
| CLK | input | DVDD | 64 MHz clock, 50% duty |
| RST_N | input | DVDD | reset, active low, asserts at once and releases on a clock edge, holds the macro off |
| S1, S0 | input | DVDD | 00 1.2 V, 01 1.8 V, 11 2.5 V, 10 1.2 V |
| TRIM4 to TRIM0 | input | DVDD | ZCD offset code, static after production trim |

## Getting started

You need the tools that `.ci/run` checks for: ngspice 45 with d_cosim and Icarus (`ivlng`), Icarus Verilog,
xschem, Tcl, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the sign-off tool of the project. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Build the netlists and the logic (what a fresh machine needs after the tools of `.ci/run`):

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
| rtl | width_select in SystemVerilog, and its d_cosim wrapper |
| benches | specification testbenches, the board fixture and block testbenches |
| tester | the production trim procedure for the ZCD |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | project tests and their cases |
| notes | design notes: each failure met, with its cause and fix |
| doc | block interfaces and the design review table |
