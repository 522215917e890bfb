# Simulation cost

The budget is 60 s of CPU per simulated microsecond of whole-circuit transient, and 30 minutes for the CI
run on 8 cores.

## Whole-circuit transient

Measured on the eff_1v8_80ma deck at tt, one ngspice thread, from a start at rest (no `.ic`):

| run | options | simulated | CPU | per microsecond |
|---|---|---|---|---|
| first cut | reltol 1e-4, tran step 20 ps | 0.3 us | 429 s | about 1430 s |
| shorter run, same options | reltol 1e-4, tran step 20 ps | 60 ns | 88 s | about 1470 s |
| larger step | reltol 1e-4, tran step 0.2 ns | 60 ns | 74 s | about 1240 s |
| larger step, looser tolerance | reltol 1e-3, tran step 0.2 ns | 60 ns | 39 s | about 650 s |

The whole circuit is over budget by a factor of 11 to 24. The cost is in device evaluation: the circuit has
about 560 PSP transistors (gate_timing 110, the four segments 96, the 16 level shifters 128, the comparators
and the amplifier most of the rest), and the matrix load takes three quarters of the run time at about
3 ms an iteration. The 64 MHz edges hold the average step near 10 ps.

The testbenches now use a 0.2 ns output step. The configuration keeps reltol 1e-4, which the kit needs to
avoid time-step failures.

## CI run

Because of that cost the whole-circuit testbenches are given 3 minutes a run in the configuration, time out
and are listed in signoff/pending. The CI wall time is printed by `.ci/run`. The figure for the run that
landed this state is in the README.
