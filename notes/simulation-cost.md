# Simulation cost

The budget is 60 s of CPU per simulated microsecond of whole-circuit transient, 150 simulated microseconds
over all whole-circuit testbenches and corners, and 30 minutes for the CI run on 8 cores.

## Whole-circuit transient

The whole circuit holds about 600 PSP transistors (gate_timing 153, the 16 level shifters 128, the four
segments 96, the comparators and the amplifier most of the rest), the width logic through d_cosim and the
board. Measured at tt with one ngspice thread a run, eight runs sharing the 8 cores:

| run | options | CPU per simulated us |
|---|---|---|
| first cut | reltol 1e-4, 20 ps print step, trtol cut to 1 by the bridges | about 1430 s |
| 0.2 ns print step | reltol 1e-4 | about 1240 s |
| looser tolerance | reltol 1e-3 | about 650 s |
| trtol kept at 7 (`set xtrtol=7`) | reltol 1e-3 | about 360 s (100 ns from rest) |
| the configuration now | reltol 1e-3, abstol 1e-9, chgtol 1e-13, vntol 1e-5, KLU, xtrtol 7 | 550 to 630 s in regulation |

The last line comes from the runs of the testbenches in regulation (eff_1v8_80ma 614 s, converter runs
567 to 632 s). A profile of 1.2 us at 1.8 V and 80 mA (`rusage all`) shows where it goes: 27 300 accepted
time points, about 350 in every 15.6 ns cycle, 42 % more rejected, five Newton iterations a point and 4.4 ms
of device evaluation an iteration. The steps shrink to a few picoseconds at each clock edge, ramp reset,
latch change, gate edge and LX edge, and stay short while the bond wires ring.

The transient is over budget by a factor of about 10. Looser settings were tried and failed: reltol 2e-3
and trtol 20 each stopped with a time step too small at an LX edge, and trapezoidal integration stopped at
the first high-side turn-on.

Because the sign-off tool allows 30 minutes a run, every whole-circuit run is kept under 2.5 us. The
testbenches start near steady state from `.ic`, the efficiency window is 48 whole cycles, and the converter
and state change testbenches run their parts side by side (benches/parallel.tcl), one ngspice each.

| testbench | runs | simulated per corner |
|---|---|---|
| converter | start from reset 2.5 us, change to 1.8 V 2.0 us, change to 2.5 V 2.0 us | 6.5 us |
| state_change | each pin order 2.3 us | 4.6 us |
| eff_1v8_80ma, eff_1v2_20ma | 1.51 us each | 3.0 us |
| load_step | 1.8 us | 1.8 us |
| control_current (tt only) | 1.01 us | |
| restart (tt only) | 3.0 us | |

Over the four corners that is 67.6 simulated microseconds, within the 150 us of the plan, but about 40 000 s
of CPU.

## CI run

CI_WALL_TIME
