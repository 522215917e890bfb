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

Every figure below comes from one clean-clone CI run of 2026-12-26 (`bash .ci/run` on commit "pending: startup_no_load_3v0 is expected met with the start-up window of width_select", `signoff run` over tt,
ss_hot, ss_cold and ff_cold with the mismatch samples of the limits). Whole-circuit testbenches hold every block as
transistors from its schematic, except the four power segments, which are the extracted layout
(capacitance only, each block's fingers merged into one device). Block testbenches are schematic. Settling
and start-up are judged on the output averaged over each clock period. Rows missed stand in
`signoff/pending` with their reason.

| row | limit | tt | worst over the corners | testbench | state |
|---|---|---|---|---|---|
| regulation_tt, regulation | at most 2% | 0.84% | 1.19% at ss_hot (0.65% at ss_cold, 0.78% at ff_cold) | converter | met; the 1.2 V level, the mean over the last 0.3 us of the 4.0 us start run, reads 1.1858 V at ss_hot, still rising, and 1.2015 to 1.2049 V elsewhere |
| regulation_2v5_3v0 (own row) | at most 2% | 0.49% (2.5123 V) | 0.78% at ss_hot (0.34% at ff_cold) | regulation_3v0, 2.5 V at 90 mA from 3.0 V at every corner | met |
| startup | at most 10 us | 2.39 us | 3.39 us at ss_hot (1.80 us at ss_cold, 2.05 us at ff_cold) | converter, judged over the 4.0 us start run alone | met over that run; at its end the output at ss_hot is still rising, 0.93% low, so the run does not show where it settles |
| startup_no_load, startup_no_load_3v0 (own rows) | at most 10 us | 1.45 us, never over 1.2 V; 1.1992 V at the end of the 3.0 us run | 1.73 us at ss_hot (1.56 us at ss_cold, 1.28 us at ff_cold); highest period mean 0.59% over 1.2 V at ff_cold | start_no_load, 1.2 uA, from 3.6 V at tt and ff_cold and from 3.0 V at ss_hot and ss_cold | met |
| state_change_settling | at most 2.0 us | 1.16 us | 1.34 us at ss_hot | state_change (S1 first) | met |
| efficiency_1v8_80ma (stretch 72% at tt) | at least 62% | 77.0% | 74.0% at ss_hot | eff_1v8_80ma, extracted segments | met, stretch met |
| efficiency_1v2_20ma | at least 48% | 59.7% | 54.1% at ss_hot | eff_1v2_20ma, extracted segments, entered with four segments, one from 0.29 us | met |
| load_step_recovery | at most 1.0 us | 0.86 us | 0.91 us at ss_hot | load_step | met |
| zcd_residual | at most 25 mA | 18.6 mA, worst of 10 samples | 45.4 mA at ss_hot, 18 of 40 samples over 25 mA | zcd_trim | missed at the slow corners (pending) |
| zcd_untrimmed | none | 25.8 mA | 50.6 mA at ss_hot | zcd_trim | printed |
| phase_margin | at least 45 deg | 68.0 deg, worst of 6 cases | 58.8 deg at ff_cold | loop_gain (transistor amplifier and ramp generator, averaged stage) | met |
| phase_margin_3v0 (own row) | at least 45 deg | 64.6 deg, worst of 2 cases | 52.4 deg at ff_cold, 2.5 V, 10 mA | loop_gain at 2.5 V and 10 and 90 mA from 3.0 V | met |
| control_current | at most 2 mA | 1.38 mA from AVDD and DVDD | (tt only) | control_current | met |
| restart_droop (own row) | at least 1.764 V | 1.791 V | (tt only) | restart | met |
| no_load_vout (own row) | at most 1.224 V | 1.1998 V | (tt only) | no_load | met, but no high-side pulse came in this run's 1.2 us: VC climbs from its clamp to the valley at about 0.05 V/us and the first burst falls near the end of the window, so a few millivolts of VC decide whether the run sees it; the CI run before read 1.22399 V with a burst inside the window, and a copy of the deck at reltol 1e-4 read 1.22459 V, over the limit (notes on simulation cost; pending no_load_window) |
| width_changes, _1v8, _1v2 (own rows) | at most 2 | 2 at 2.5, 1.8 and 1.2 V | (tt only) | width_sweep, width_sweep_1v8, width_sweep_1v2 | met, one narrowing and one widening each |
| setting_vc_step, _1v8, _1v2 (own rows) | at most 20 mV | 82.9, 34.8 and 60.7 mV | (tt only) | the three width sweeps | missed (pending) |
| ea_divider_error (own row) | at most 1% | 0.67%, worst of 10 samples | 0.76% at ff_cold | ea_match | met; the added devices of the upper clamp changed each sample's mismatch draws (per-sample figures uncorrelated with the run before, sigma 0.28% against 0.22% at 2.5 V at tt) |
| clamp_phase_margin (own row) | at least 45 deg | 50.2 deg | 49.5 deg at ff_cold | ea_clamp_loop | met |
| dead_time (own row) | at least 0.1 ns | 0.23 ns, worst of 10 samples | 0.15 ns at ff_cold | power_stage | met |
| peak_reverse_current (own row) | at most 250 mA | 150 mA | 156 mA at ff_cold | state_change (S1 first) | met |
| state_change_s0_first_settling, peak_reverse_current_s0_first (own rows) | at most 2.0 us, at most 250 mA | 1.16 us, 150 mA | (tt only) | state_change_s0_first | met |
| startup_overshoot (own row) | at most 3% | 0.30% | 0.61% at ss_hot | converter | met |
| peak_coil_current (own row) | at most 350 mA | 429 mA | 509 mA at ff_cold | converter | missed, current limit held low (pending); at ff_cold the change to 2.5 V now runs up to the ramp's peak |
| device_peaks_* (own rows) | margin at least 0 V | -0.25 to -1.41 V; start_no_load -0.99 to -1.21 V over its four corners | -1.61 V at ff_cold (converter) | every whole-circuit testbench | missed but for restart and no_load (pending) |
| stage_loss_1v8_80ma | at most 70 mW | 22.4 mW | 24.2 mW at ff_cold | segment_loss, extracted segments | met (signoff/power_segment.toml) |
| model_agreement | at most 3 points | 1.26 points (76.46% transistor, 75.20% model) | 1.26 at tt (0.10 ss_hot, 0.20 ss_cold, 0.46 ff_cold) | model, 1.8 V and 60 mA, the model against the whole circuit | met |
| logic_selfcheck | at most 0 | 0 failed of 201 checks | (no corner) | logic_bench, width_select in the model, Icarus | met |
| logic_reset | at most 0 | 0 unknown outputs | (no corner) | logic_bench, reset test in Icarus | met |
| flow_violations | at most 0 | 0 | (no corner) | logic_flow, stock OpenROAD flow, routed | met |
| flow_setup_slack | at least 0 ns | 8.00 ns | slow corner | logic_flow, 5% derate | met |
| flow_hold_slack | at least 0 ns | 0.121 ns | fast corner | logic_flow, 5% derate | met |

The device margin is the least of the corner's supply plus 1.0 V less the peak |VDS| of a power device, the
supply plus 0.3 V less its peak |VGS|, and 0.3 V less the PVIN ringing. Peak voltages of the converter
testbench in the same run, worst of its two runs (start, and the changes to 1.8 V and 2.5 V):

| corner | high-side VDS | low-side VDS | high-side VGS | low-side VGS | PVIN ringing |
|---|---|---|---|---|---|
| tt | 5.71 V | 4.26 V | 3.47 V | 3.68 V | 0.42 V |
| ss_hot | 5.20 V | 4.05 V | 3.09 V | 3.25 V | 0.30 V |
| ss_cold | 5.05 V | 4.17 V | 3.12 V | 3.25 V | 0.30 V |
| ff_cold | 6.21 V | 3.79 V | 3.90 V | 4.14 V | 0.62 V |

The high side's VDS peaks when LX falls below PGND at each high-side turn-off, before the low-side gate has
risen, and when a change of state commutates a large coil current into the supply loop. The current limit
(current_limit) trips at 262 to 334 mA with four segments over the corners in its block testbench, but it
is held low in the top level: wired in, it bounds the coil current in the change to 2.5 V, but the output
then overshoots to 2.57 to 2.63 V (notes on the current limit).

`signoff run signoff/morbuck.toml` took 4 158 s of wall time and 29 424 s of CPU (user plus system, as
`.ci/run` prints it) on 8 cores; `signoff/power_segment.toml` took 24 s and 90 s of CPU. The whole CI run
took about 70 minutes (4 187 s before the project tests). The whole-circuit runs simulate 19.43 us at each
corner and 12.26 us more at tt (90.0 us in all): the start into no load runs 3.0 us at every corner, and the
converter's start run 4.0 us. This machine ran the same work more slowly than the one of the CI runs before:
a 3.0 us copy of start_no_load at ss_cold, alone on its core, took 775 s for 50 159 accepted and 17 633
rejected time points and 252 558 transient iterations, where the tt run of nearly the same counts (51 161,
17 564 and 254 099) took 516 to 578 s before, so about 1.4 times as long an iteration. In counts, each
start_no_load run is about 52 000 accepted and 18 500 rejected time points and 265 000 iterations, and the
fourth microsecond of the converter's start adds about a third to its run (at ss_hot 73 550 accepted, 28 092
rejected and 384 890 iterations against 55 183, 21 127 and 287 884 over 3.0 us; copies of the decks with
`rusage all`, 2026-12-25). The run-cost bar is 14 000 s of CPU, which a 2-core machine lands within its 120
minutes, and the aim is 10 000 s: this run misses both, and a 2-core machine would need about 4 hours at
this machine's speed (notes on simulation cost).

The 2.5 V state holds at 90 mA from 3.0 V at every corner: regulation_3v0 reads 2.5086 to 2.5196 V, and the
upper clamp of VC sits at the ramp's own peak (TOP from ramp_generator), so the duty reaches the 0.9 or so
that it needs there. At that duty the off time is about 1.2 ns, too short for the low side to turn on after
its dead time, so the low side's channel carries the coil current with its gate low and LX falls to about
-1.4 V each cycle (device_peaks_regulation_3v0, pending with the other device-peak rows).

## Layout

![power_segment layout](doc/power_segment.png)

One power_segment is 165 by 70 um (11 407 um2, `signoff run signoff/power_segment.toml`). `make layout`
draws it with `layout/power_segment.tcl` in Magic, and the same target extracts it. DRC and LVS pass, and its
planted fault (an open gate strap) is caught by LVS. The drawing is described in the power segment's
document (doc/power_segment.md).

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
| RST_N | input | DVDD | reset, active low, asserts at once and releases on a clock edge, holds the macro off. Hold RST_N low until PVIN, AVDD and DVDD are within their ranges and CLK runs; the macro has no power-on reset. |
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

Take the width logic through the kit's stock OpenROAD flow into build/flow:

    make flow

Make the model's records over load and start-up from the parameters of the last `signoff run`, and the
datasheet's plots from that run (the plots need gnuplot, which `.ci/run` does not install):

    make model-curves
    make plots

Run the project tests (this is the command that `.ci/run` calls after `signoff run`):

    make test

`bash .ci/run` builds everything from source, runs `signoff run signoff/morbuck.toml` over every corner and
then the project tests.

## Layout of the repository

| folder | contents |
|---|---|
| xschem | the xschem schematics of the leaf cells, one cell a file, the sources netlisted by the Makefile |
| spice | the SPICE top level `morbuck` |
| layout | the Magic script that draws power_segment, and the script of its picture |
| rtl | width_select in SystemVerilog, and its d_cosim wrapper |
| model | the real-number SystemVerilog model of the converter and its testbenches |
| flow | the stock OpenROAD flow settings, constraints and script for width_select |
| benches | specification testbenches, the board fixture and block testbenches |
| tester | the production trim procedure for the ZCD |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | project tests and their cases |
| notes | design notes: each failure met, with its cause and fix |
| doc | the datasheet (datasheet.md) with its plots and their script, block interfaces, the power segment's layout and the design review table (design_review.rst) |
