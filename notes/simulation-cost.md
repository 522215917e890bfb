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
| looser absolute tolerances | reltol 1e-3, abstol 1e-9, chgtol 1e-13, vntol 1e-5, KLU, xtrtol 7 | 550 to 630 s in regulation, but four runs stopped with a time step too small |
| the configuration now | reltol 1e-3, default abstol, chgtol and vntol, rshunt 1 Gohm, KLU, xtrtol 7 | 320 to 650 s |

The looser absolute tolerances stopped four of the whole-circuit runs part way (notes on integration,
"Runs stopped with a time step too small"); keeping ngspice's defaults with rshunt costs about 1.5 times
the CPU at the same point. The figures of the configuration now come from `signoff sim ... --corner tt`
runs of 2026-12-22, with 8 to 12 ngspice runs sharing the 8 cores, one thread each (Total analysis time
over simulated time):

| run | simulated | CPU | per us |
|---|---|---|---|
| converter, change to 1.8 V | 2.0 us | 1249 s | 625 s |
| converter, change to 2.5 V | 2.0 us | 975 s | 488 s |
| state_change, either pin first | 2.3 us | 1320 s, 1336 s | 574 s, 581 s |
| eff_1v2_20ma | 1.51 us | 983 s | 651 s |
| load_step | 1.8 us | 1060 s | 589 s |
| width_sweep | 3.0 us | 1448 s | 483 s |
| no_load (no switching) | 1.5 us | 475 s | 317 s |

A profile of 1.2 us at 1.8 V and 80 mA with the earlier tolerances (`rusage all`) shows where it goes:
27 300 accepted time points, about 350 in every 15.6 ns cycle, 42 % more rejected, five Newton iterations a
point and 4.4 ms of device evaluation an iteration. The steps shrink to a few picoseconds at each clock
edge, ramp reset, latch change, gate edge and LX edge, and stay short while the bond wires ring.

The transient is over the budget of 60 s per microsecond by a factor of 5 to 11. Looser settings were tried
and failed: reltol 2e-3 and trtol 20 each stopped with a time step too small at an LX edge, trapezoidal
integration stopped at the first high-side turn-on, and looser absolute tolerances stopped part way.

Each whole-circuit run starts near steady state from `.ic` and lasts at most 3 us, except the start from
reset, which needs 4 us because the soft start reaches 1.2 V only after 3.4 us. The converter and state
change testbenches run their parts side by side (benches/parallel.tcl), one ngspice each.

| testbench | runs | simulated per corner |
|---|---|---|
| converter | start from reset 4.0 us, change to 1.8 V 2.0 us, change to 2.5 V 2.0 us | 8.0 us |
| state_change | each pin order 2.3 us | 4.6 us |
| eff_1v8_80ma, eff_1v2_20ma | 1.51 us each | 3.0 us |
| load_step | 1.8 us | 1.8 us |
| control_current (tt only) | 1.01 us | |
| restart (tt only) | 3.0 us | |
| no_load (tt only) | 1.5 us | |
| width_sweep (tt only) | 3.0 us | |

Over the four corners that is 77.9 simulated microseconds, within the 150 us of the plan, but about
45 000 s of CPU at 580 s a microsecond: about 95 minutes on 8 cores if the runs packed perfectly.

## Damped control pins

The largest cost was not the power stage. The control pins AVDD, AGND, DVDD and the VOUT sense pin had only
device capacitance behind their 1 nH bond wires and rang at GHz with a high Q at every edge; the time step
followed that ringing (notes on integration, "Control pins ring behind their bond wires"). A 0.45 us piece of
the 1.8 V, 80 mA testbench at tt, four runs side by side, `.option acct`, 2026-12-23:

| run | accepted time points | rejected | iterations | analysis time |
|---|---|---|---|---|
| undamped pins | 19 754 | 8 884 | 98 035 | 257 s |
| AVDD and DVDD decoupling only (ideal parts) | 16 735 | 7 503 | 84 920 | 218 s |
| with the sense resistor and the AGND tie (ideal parts) | 10 165 | 4 165 | 55 831 | 135 s |

A profile of the undamped run (`perf`) put 60% of the time in the PSP model's evaluation and 15% in the
maths library behind it, with about 670 accepted time points in each 15.6 ns clock period; the points
fall where the edges are, but the ringing kept the steps short between them. ngspice's 'Total analysis
time' is wall time, not CPU time: three runs sharing one core each reported 66 s for 23 s of user CPU.
The CPU figures of CI runs with more ngspice runs than cores are therefore wall times.

With pin_damping built from kit devices, the converter testbench at tt alone (`signoff sim
signoff/morbuck.toml converter --corner tt --schematic`, 2026-12-23, five ngspice runs on the 8 cores)
took 297 s a simulated microsecond for the start from reset, 294 s for the change to 1.8 V and 252 s for
the change to 2.5 V, against 490 to 630 s before, with the same output levels (1.189, 1.801, 2.500 V) and
start-up time (2.83 us). That is still 4 to 5 times the budget of 60 s a microsecond.

## CI run

`.ci/run` gives `signoff run` one job a core. The first try took the count from `nproc`, which follows
OMP_NUM_THREADS: with the one ngspice thread that `.ci/run` exports, it gave 1, and the clean-clone run of
2026-12-23 started its testbenches one at a time. Fixed by reading the count from `getconf
_NPROCESSORS_ONLN`.

With pin_damping and eight jobs, a clean clone's `bash .ci/run` with an empty HOME, started 2026-12-23 at
08:58, ended with exit 0 after 4142 s (69 minutes): `signoff run` 4137 s (SIGNOFF OPEN), then `74 passed, 0
failed`. Two ngspice runs of the state change testbench at ff_cold (reltol 1e-4, outside CI) shared the
machine for the first 54 minutes and four more for the last few, so the run alone would be somewhat shorter.
The testbench figures were those of the runs before, within a few hundredths; the state change testbench
now stops at tt as well (notes on integration). That is 2.3 times the 30 minutes of the budget, down from
4.1 times. The converter runs in it took 481 to 744 s of wall time a simulated microsecond with up to 16 ngspice
runs on the 8 cores.

The CI run before pin_damping, for comparison:

A clean clone's `bash .ci/run` on this machine with an empty HOME, started 2026-12-23 at 03:34, ended at
05:37 with exit 0: 7378 s (about 123 minutes) to the sign-off verdict (SIGNOFF OPEN), of which the
specification check of `signoff run signoff/morbuck.toml -j 6` took 7376 s, then about a minute for the
project tests (last line `74 passed, 0 failed`). That is about 4.1 times the 30 minutes of the budget. An
earlier clean-clone run of 2026-12-22 took about 112 minutes to its verdict with the same figures.

Why: the whole-circuit transient costs 5 to 11 times the 60 s a microsecond of the budget (above), and the
four corners need 78 simulated microseconds, of which the start from reset alone is 4 us a corner because
the soft start needs 3.4 us to reach 1.2 V. With six testbenches at once and the converter and state change
testbenches each running two or three ngspice side by side, up to 15 ngspice runs shared the 8 cores, so
each ran slower than alone. The converter runs of the 2026-12-23 run took, over the four corners, 819 to
887 s of CPU a microsecond for the start, 1035 to 1231 s for the change to 1.8 V and 841 to 999 s for the
change to 2.5 V, against 490 to 630 s in the quieter `signoff sim` runs. The start runs were the last to
finish, after about 55 to 67 minutes of wall time each, inside the testbench's 90-minute limit but not by much.

## Where the time goes

A profile of a 0.3 us piece of eff_1v8_80ma at tt (copy of the deck with `.option acct`, one thread,
2026-12-23, about six other ngspice runs on the machine) gave 6 715 accepted and 2 755 rejected time
points, 37 076 iterations and 98 s, that is 349 accepted points a clock period and 326 s of CPU per
simulated microsecond. Counted in 0.25 ns bins of the clock period, the points follow the events of the
cycle:

| part of the period | events | points |
|---|---|---|
| 0 to 4.5 ns | clock edge, ramp reset, OFF falls, PWM set, LS off, HS on, LX rises | about 110 |
| 4.5 to 7.7 ns | HS on, quiet | about 25 |
| 7.7 to 8.7 ns | falling clock edge (DCM flag latch, level shifter, ramp pulse gate) | about 40 |
| 8.7 to 11 ns | quiet | about 20 |
| 11 to 14.2 ns | OFF rises, HS off, dead time, LS on, LX falls | about 110 |
| 14.2 to 15.6 ns | LS on, quiet | about 15 |

Even the quiet parts step at about 125 ps. Allowing a maximum step of 1 ns (`tran 0.2n 0.3u 0 1n`) gave
6 714 accepted points, the same as the default: the step is set by the local truncation error, not by the
print step. The quiet parts ring after each edge (PVIN behind 0.5 nH against input_decap, LX behind its
bond wire) and the ramp and coil current move throughout.

The start from reset at tt (3 us, 2026-12-23) took 71 120 accepted and 30 287 rejected points, 385 353
iterations and 1032 s, 344 s a simulated microsecond with about five ngspice runs sharing the machine.

Note that a bare `ngspice -b` outside signoff runs the PSP devices on two OpenMP threads unless
`set num_threads=1` is in its start-up file, so its user time is about twice its wall time.

## Trim search

The trim search gets 1 000 s of CPU over its 40 sample-corner runs. As first built, one sample at tt took
65 s of CPU for nine cycles of about 20 ns, each at a 20 ps print step. The bench now:

- steps at 0.1 ns. ngspice's own step control still places about 550 points in a cycle, so the cost of a
  cycle fell only from about 5.7 s to 4.1 s (one code at tt, run alone). The current at LS turn-off moved
  by 0.05 mA against the 20 ps run (-3.43 against -3.48 mA); 0.25 and 0.5 ns moved it by 0.25 and 0.3 mA. At ss_hot (sample 9, 1.8 V, codes 10010 and 10100) the 0.1 ns runs read -31.00 and -30.04 mA against -30.75 and -29.66 mA at 20 ps.
- stops 14 ns after the first clock edge instead of 17 ns.
- searches by interpolation, three or four codes against six or seven, and measures 1.2 V and 1.8 V at
  each code.
- reuses the trim runs at tt as the corner's runs.

The three disabled segments cost nothing measurable: a cycle without them took as long, with a slightly
different current. The operating point and model loading take about 1.5 s of each session's start.

| run (10 samples, one ngspice at a time unless noted) | CPU | per sample |
|---|---|---|
| ss_hot, two at a time | 439 s | 44 s |
| ss_cold, two at a time | 471 s | 47 s |
| ff_cold, two at a time | 465 s | 46 s |
| tt, two samples | 68 s | 34 s |
| tt, one at a time (sampling after blanking) | 285 s | 28.5 s |
| ss_hot, one at a time (sampling after blanking) | 426 s | 43 s |
| ss_cold, one at a time (sampling after blanking) | 498 s | 50 s |
| ff_cold, one at a time (sampling after blanking) | 459 s | 46 s |

Over the 40 runs of the last design that is 1 668 s, against 1 000 s. Each corner run is two loads and ten to twelve
cycles of about 3.5 s, of which four are the corner's own measurements. Trimming on 1.2 V alone would save
three or four cycles a sample but gives up the worse-case search.

## Modulator timing

gate_timing was rebuilt around the delayed set (notes on pulse skipping) with 109 MOS instead of 142,
and the skip comparator added 7 small devices to pwm_comparator. The one-sided idle filters share one
inverter whose second capacitor is switched in by WIDE, the fired record latch is gone because the
sampled skip decision tells a cycle without a pulse, and the PWM latch takes RUN inside its hold gate,
so no RUN inverter is needed.

A 0.45 us piece of the 1.8 V, 80 mA testbench at tt, copies of the run deck with `.option acct` and
`rusage all`, each alone on its core with two or three other ngspice runs on the machine (2026-12-23):

| circuit | accepted time points | per clock period | rejected | iterations | CPU (user) | CPU per simulated us |
|---|---|---|---|---|---|---|
| before | 10 226 | 355 | 4 214 | 56 376 | 174 s | 386 s |
| after | 9 875 | 343 | 3 842 | 51 529 | 146 s | 325 s |

The second run also saved LX, both gates of segment 0, the gate commands and the coil current. The step
count fell by only 3.4%, so most of the 16% comes from the devices removed. The whole circuit stays at
about three times the target of 100 s a simulated microsecond; the edges of the power stage and LX, not
gate_timing, set the step.

## CI run of the second circuit

A clean clone's `bash .ci/run` with an empty HOME on commit "Current limit held low in the top level"
(2026-12-23) ended with exit 0 after 3 453 s: `signoff run signoff/morbuck.toml` 3 423 s of wall time and
22 910 s of CPU (user plus system, from the shell's `times` around the run), `signoff/power_segment.toml`
23 s, then `97 passed, 0 failed`. The printed CPU line of that run was negative, because a second `mktemp`
inside the loop replaced the file of the first `times`; the figure above is the user and system time of
the whole run, which is the two sign-off runs and a few seconds of builds and tests. With eight jobs, the
converter and state change runs shared the cores with up to 19 processes and reported 540 to 790 s of wall
time a simulated microsecond.

The CPU is 2.3 times the 10 000 s of the budget, so a 2-core machine would need about three hours.
Simulated time is 15.1 us a corner and 7.4 us at tt alone, within the plan's table; the cost a microsecond
is the shortfall. Attempts recorded: the pin damping of the first circuit (490 to 630 s down to 250 to 300 s
a microsecond), a larger maximum step (no change, the step is set by the truncation error), and fewer
devices (gate_timing from 142 to 109 MOS, the five trim level shifters removed), which moved a 0.45 us piece
of eff_1v8_80ma at tt from 386 to 325 s a microsecond and 355 to 343 points a clock period. The time points
follow the edges of each cycle and the ringing after them; fewer distinct edges in gate_timing and the
drivers, and a faster trim search (about 1 670 s against 1 000 s), are what remains.

## CI run with three width sweeps

A clean clone's `bash .ci/run` with an empty HOME on commit "Whole-circuit runs: a gmin step that gives way
to source stepping is no failure" (2026-12-24) ended with exit 0 after 55 minutes: `signoff run
signoff/morbuck.toml` 3 277 s of wall time and 23 694 s of CPU as `.ci/run` prints it, `signoff
run signoff/power_segment.toml` 24 s and 88 s, then `99 passed, 0 failed`. The width sweeps at 1.8 and
1.2 V add 3.7 simulated microseconds at tt and the sweep at 2.5 V went from 3.0 to 1.85 us, so the runs
at tt alone now take 8.65 us (restart 2.2, no load 1.2, control current 1.0, three sweeps 1.85 each),
within the 10 us of the plan; against the CI run of 2026-12-23 that is about 800 s more CPU, most of
the 784 s the total rose by. The converter runs reported 575 to 851 s of wall time a simulated
microsecond while sharing the cores. The budget of 10 000 s stays missed by a factor of 2.4.

The CI run on commit "CI: the stock OpenROAD flow's home and tools" (2026-12-24) ended with exit 0 after
66 minutes: `signoff run signoff/morbuck.toml` 3 918 s of wall time and 25 277 s of CPU, `signoff run
signoff/power_segment.toml` 21 s and 76 s, then `164 passed, 0 failed`. It adds the model bench (at each
corner a whole-circuit run of 1.5 us, 386 to 584 s of CPU, beside about 125 s of block runs), the logic
bench (13 s) and the logic flow (about 120 s), and two faults (the swapped hysteresis in Icarus and the
dead-time slip, which replays power_stage on 40 sample-corner runs); the faults check took 228 s of wall
time. The total rose by 1 583 s. The budget of 10 000 s stays missed by a factor of 2.5.

## Run schedule

The whole-circuit runs are cut towards at most 12 simulated microseconds a corner and 8 at tt alone. Before
these changes they came to 16.6 us a corner and 10.0 us more at tt. Figures below come from `signoff sim
signoff/morbuck.toml BENCH --corner tt` (extracted segments), with the CPU taken from the shell's `time`
around the command while other sign-off runs shared the machine.

### Second pin order at tt alone

The width logic takes S1 and S0 on two clock samples, so the 3 ns skew between them decides nothing that a
process corner could change. state_change keeps S1 first at every corner, the order that settled later in
the recorded ff_cold runs (0.69 against 0.64 us, notes on integration), and state_change_s0_first runs S0
first at tt with its own rows.

| run at tt | simulated | CPU | settling | reverse coil current | device margin |
|---|---|---|---|---|---|
| S1 first, state_change | 2.3 us | 757 s | 1.0938 us | 145.10 mA | -0.7492 V |
| S0 first, state_change_s0_first | 2.3 us | 776 s | 1.0938 us | 145.19 mA | -0.7498 V |

The two orders agree within 0.1 mA and 1 mV at tt, as the clean-clone CI run of 2026-12-24 found at every
corner (1.09 to 1.25 us, 144 to 154 mA over both). Each corner but tt loses 2.3 us, and tt keeps both.

### Converter changes as one run

The changes to 1.8 V and to 2.5 V ran as two decks of 1.5 us, each from typed states. They are now one deck
(changes), in which S goes from 00 to 01 at 0.2 us and from 01 to 11 at 1.5 us, so the change to 2.5 V
starts from the state that the change to 1.8 V reached, forced CCM over and the width chosen by the logic.
Up to 1.5 us the deck is the old up run, so the 1.8 V window (1.2 to 1.5 us) reads what it read.

The change to 1.8 V is slow. The mean over four cycles was 1.739 V at 0.8 us, 1.795 V at 1.0 us, 1.806 V at
1.1 us and 1.816 V at 1.4 us, still creeping up by about 2 mV each 0.1 us. A first try with the second change
at 1.1 us read 1.788 V over 0.8 to 1.1 us, and a second one at 1.4 us read 1.8125 V over 1.1 to 1.4 us, so the
change waits until 1.5 us. After the second change the output reaches 2.500 V 0.7 us later and 2.515 V 0.9 us
later. The coil peaks higher in the change to 2.5 V from the reached state than from typed states.

The deck first ended at 2.5 us and read the 2.5 V level 0.7 to 1.0 us after the change. In a clean-clone CI
run (2026-12-24, commit "Whole-circuit testbenches back to the pulse clock and reltol 1e-3") that read
2.5317 V at ss_cold and gave regulation 1.266% there, against 0.78% at most before, because at ss_cold the
output overshoots to about 2.536 V (period means) 0.75 us after the change and is still falling by 5 mV each
0.1 us at 2.5 us. The deck now ends at 2.8 us and reads the level 1.0 to 1.3 us after the change, as the old
top run did.

| run at tt | simulated | 1.8 V | 2.5 V | settling up, top | coil peak | ripple at 2.5 V | device margin | accepted points | rejected | iterations | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| up and top, CI run of 2026-12-24 | 3.0 us | | | | 410.6 mA | | -1.42 V | | | | |
| changes, second change at 1.1 us | 2.2 us | 1.7880 V | 2.5151 V | 0.641, 0.500 us | 424.6 mA | 28.4 mV | -1.411 V | 41 976 | 15 333 | 220 602 | 726 s |
| changes, second change at 1.4 us | 2.4 us | 1.8125 V | 2.5127 V | 0.641, 0.500 us | 417.7 mA | 27.4 mV | -1.410 V | 46 451 | 17 148 | 244 693 | 827 s |
| changes, second change at 1.5 us (kept) | 2.5 us | 1.8152 V | 2.5126 V | 0.641, 0.500 us | 416.3 mA | 27.5 mV | -1.411 V | 48 459 | 17 882 | 255 095 | 889 s |

The start run is unchanged, so its figures (1.2 V, start-up, overshoot) are those of the CI run. The up and
top decks were not run again, so the CI run gives the only old figures at tt. Its regulation at tt, 0.84%,
is the 1.8 V level that the kept deck reads again (1.8152 V, 0.842%). The coil peak (peak_coil_current,
pending) rises from 410.6 to 416.3 mA. The copies of the deck that were run also wrote VC and the coil
current, and were started with `.option acct`; CPU is user time with other sign-off runs on the machine.

### Efficiency windows from running states

The efficiency decks started from typed levels (VC 1.25 V at 1.8 V and 80 mA, where the loop runs at 1.35 V,
and no coil current) and read their 48 cycles from 0.755 us. Copies of the old decks with `.option acct`
wrote every loop state at 1.5 us, which falls at the same phase of the clock as t = 0 (96 periods), and the
new decks type those states: output, VC, FB, soft start, the ramp and its bottom plate, the three nodes of
the compensation network, and LX at the level that carries the coil current of that instant through the
coil and bond wire resistance in the operating point, with both switches off.

That alone was not enough. The first new eff_1v8_80ma, with its window from 0.208 us, read 75.27% against
77.20%, because its input power was 3.1 mW higher. The operating point charges the 1 uF input capacitor to
the full supply, and the supply trace (5 nH) then rings it down to the running level with a time constant
near 0.14 us, while 1 mV on that capacitor is 3.3 nJ, 4.4 mW over the window. Typing the capacitor's node
at the supply less the drop of the supply current across the 50 mohm trace fixed it.

| eff_1v8_80ma at tt | simulated | window | efficiency | stored energy | device margin | accepted points | rejected | iterations | CPU |
|---|---|---|---|---|---|---|---|---|---|
| old deck | 1.51 us | 0.755 to 1.505 us | 77.200% | 2.76 mW | -0.748 V | 30 308 | 10 991 | 159 416 | 470 s |
| running states, no supply state | 0.96 us | 0.208 to 0.958 us | 75.270% | 1.44 mW | -0.695 V | 19 135 | 6 843 | 100 643 | 317 s |
| running states and supply, 1.51 us copy | 1.51 us | 0.208 to 0.958 us | 77.149% | 1.43 mW | -0.693 V | 30 107 | 10 816 | 158 226 | 616 s |

The last run read 77.107, 77.200, 77.308, 77.328 and 77.318% over windows that start 16, 24, 32, 40 and 48
cycles after the first edge, so the window from 13 cycles is within 0.06 points of the old figure and within
0.2 points of the later windows. Output mean, ripple (31.4 against 31.1 mV) and lowest coil current (19.5
against 19.4 mA) agree. That deck ended at 0.96 us, but at ss_hot it stopped 3.8 ps into the transient with
a time step too small (`signoff sim --corner ss_hot`, 2026-12-24). The operating point holds LX 0.16 V over
the output to carry the coil current with both switches off, and once the transient frees LX the coil drives
it below PGND before any gate has moved. The states were read at tt and do not hold at the other corners, so
eff_1v8_80ma is back to its 1.51 us deck and window from 0.755 us.

eff_1v2_20ma was tried the same way and is left as it was. The logic must enter with four segments and narrow
by itself, which takes 16 DCM cycles, and it narrowed at 0.304 us from the running states (0.288 us in the
old deck). A 1.51 us copy of the new deck read, over 48 cycles from 20, 24, 32, 40 and 48 cycles after the
first edge, 55.65, 58.45, 60.16, 58.62 and 59.45%, against 59.59% from the old deck. At 1.2 V and 20 mA the
DCM plant's pole lies near 34 kHz, so the output is still moving after the width and setting change (1.212 to
1.198 V over the first window, -2.4 mW of stored energy), and the figure scatters by about a point from one
window to the next. No window before about 0.75 us is within 0.3 points.

The model bench's whole-circuit run (1.8 V, 60 mA, entered with four segments and the ccm setting) was tried
with the states of eff_1v8_80ma and its window from 13 cycles, and is left as it was. There was no 1.51 us run
of the old deck with its states, so the old figure at tt is that of the CI run of 2026-12-24 (76.19%, same
deck and netlists). Two 1.51 us copies of the new deck at tt read:

| VC typed | over 48 cycles from 13, 16, 24, 32 and 48 cycles | mean VC in the windows | accepted points | rejected | iterations |
|---|---|---|---|---|---|
| 1.339 V (80 mA less the coil drop) | 75.36, 75.60, 76.23, 76.50, 76.99% | 1.300 to 1.295 V | 30 742 | 11 504 | 161 616 |
| 1.2955 V (the first copy's late mean) | 77.06, 76.85, 76.33, 76.44, 76.63% | 1.294 to 1.295 V | 30 658 | 11 499 | 161 107 |

With VC at its level the figure still moves by 0.7 points between windows, and the window from 13 cycles
reads 0.87 points above the old deck's. At 60 mA the stage sits near the DCM boundary with four segments, and
the figure is not steady to 0.3 points within 1.5 us from either start.

### Runs at tt alone

These were read but not changed or run again. Each row's case bounds how far its run can shrink:

| testbench | simulated | what the row needs | lever |
|---|---|---|---|
| restart | 2.2 us | the lowest output after a 0.5 us reset pulse at 01, output charged to 1.8 V | the 0.1 us before the pulse only settles the typed start, since reset turns the stage off; the 1.6 us after release holds the lowest output, 1.7914 V at 0.72 us; with the degenerated soft start the loop takes over only about 5.1 us in, and a 5.2 us copy of the deck (tt, 2026-12-25) read the output falling by 1.45 mV/us to 1.7946 V at 5.0 us, above that minimum |
| no_load | 1.2 us | the highest output with no load at 3.6 V, 0.1 mV inside its limit | none: a shorter run sees fewer skipped-cycle pulses and can only read lower |
| width_sweep, _1v8, _1v2 | 1.85 us each | one narrowing and one widening through the DCM boundary, the profile and 1.85 us named in each row | running states as in eff_1v8_80ma for the first flat load (0.1 us); the dwells are set by the loop's 0.3 us in DCM and the logic's 16 cycles |
| control_current | 1.01 us | AVDD and DVDD over 32 cycles at 1.8 V and 60 mA | running states would move its window from 0.505 to about 0.21 us, a run of about 0.71 us |

Merging control_current into restart (60 mA, then the load released and the reset pulse) was considered and
not done, because the output would then enter the reset from a load release instead of at rest.

### Simulated time after these changes

| testbench | before, each corner | after, each corner | before, tt alone | after, tt alone |
|---|---|---|---|---|
| converter | 3.0 + 1.5 + 1.5 us | 3.0 + 2.8 us | | |
| state_change | 2 x 2.3 us | 2.3 us | | |
| state_change_s0_first | | | | 2.3 us |
| eff_1v8_80ma | 1.51 us | 1.51 us | | |
| eff_1v2_20ma | 1.51 us | 1.51 us | | |
| load_step | 1.5 us | 1.5 us | | |
| model, whole-circuit run | 1.51 us | 1.51 us | | |
| restart, no_load, width sweeps, control_current | | | 9.96 us | 9.96 us |
| sum | 16.63 us | 14.13 us | 9.96 us | 12.26 us |

Over four corners and tt that is 68.8 simulated microseconds against 76.5 (about 2 400 s of CPU less at 310 s
a microsecond), still above the plan's 12 us a corner and 8 us at tt alone. The second pin order adds 2.3 us
at tt, so tt alone would need to lose about 4.3 us of its own runs (see the table above).

## Static level shifters

Ten of the eleven level_up instances carry lines that hold still through a run (en0 to en3, leg0 to leg2,
dcm_mode, force_ccm, run). They now use level_up_static, the same latch without its output buffer (notes
on the power stage blocks), so the level shifters up hold 48 MOS instead of 88 and the whole circuit about
452 MOS instead of 492. The clock keeps level_up.

A 0.3 us piece of eff_1v8_80ma at tt (a copy of the deck cut to `tran 0.2n 0.3u` with `.option acct` and
`rusage all`, run through `signoff sim --corner tt`, one ngspice thread, schematic blocks and extracted
segments, 2026-12-24). The counts do not depend on the machine's load. The CPU (user) time does, so every
run is listed with the load average of the machine while it ran:

| circuit | accepted time points | rejected | transient iterations | CPU (user) | load average |
|---|---|---|---|---|---|
| level_up on every line | 6 210 | 2 353 | 32 749 | 100.2 s | below 1 |
| level_up on every line | 6 210 | 2 353 | 32 749 | 113.9 s | about 8 |
| level_up_static on the static lines | 6 183 | 2 351 | 32 671 | 100.6 s | about 9 |
| level_up_static on the static lines | 6 183 | 2 351 | 32 671 | 90.8 s | about 8 |

The step count barely moves, since a static line has no edge in the run. The gain is in the cost of each
iteration: 2.78 to 3.08 ms against 3.48 ms with the machine equally loaded, 11 to 20% less. That is more
than the 8% of the MOS that were removed, so part of it is the machine's load, which moved the same deck
on the unchanged circuit from 100 s to 114 s. Expect about 8 to 12% of the CPU of a whole-circuit run.

The whole eff_1v8_80ma run at tt (`signoff sim signoff/morbuck.toml eff_1v8_80ma --corner tt`, 1.51 us,
schematic blocks and extracted segments), one after the other with the load average near 8 throughout:

| circuit | efficiency | device margin | CPU (user) | per simulated us |
|---|---|---|---|---|
| level_up on every line | 77.20% | -0.748 V | 567 s | 375 s |
| level_up_static on the static lines | 77.16% | -0.749 V | 446 s | 296 s |

The 21% of CPU between them is more than the devices explain and is again partly the machine. The
efficiency and the device peaks agree within 0.04 points and 1 mV, and the first agrees with the
77.2% of the clean-clone CI run. width_sweep_1v8 at tt with level_up_static gave 2 width changes, a VC
step of 49.0 mV at the widening (49.2 mV in the CI run) and a device margin of -0.54 V, so the enable
lines still change the width within the period that the width logic expects. restart at tt, where RUN
falls and rises again through its static shifter, gave an output minimum of 1.791 V, as in the CI run,
and a device margin of +0.11 V.
## Looser tolerance for the whole-circuit testbenches

Two looser settings were tried on the whole-circuit testbenches, each with the clock from a smooth source,
and neither is kept. The block testbenches stayed at reltol 1e-3 throughout. In the board deck the clock was
a B source `V = vdd_core/2*(1+tanh(68.3*sin(2*pi/15.625n*(time-5.05n))))`, which has the 80 ps 10-90% edge
of the 100 ps pulse and the same 50% points (5.05 ns and 12.8625 ns), and sets no breakpoints. An
`.option reltol=2e-3` in the board deck overrode the header's 1e-3 (the run log printed "reltol (current) =
0.002").

At tt and ss_hot every run with reltol 2e-3 ended normally, and every figure moved by less than its
tolerance (0.3 points of efficiency, 0.05% of output error, 0.03 us of settling or recovery, 0.05 V of device
margin) but one. The highest output of no_load moved by 4.8 mV (0.40% of 1.2 V). xtrtol 12 with reltol 1e-3,
the fallback, moved it by 3.0 mV and passed everywhere else. The smooth clock alone moved it by 0.02 mV. A run
at reltol 1e-4 read 0.7 mV higher than at 1e-3 (table below), so the 0.1 mV by which no_load_vout is met lies
inside the simulator's error at 1e-3.

With no_load kept at 1e-3, reltol 2e-3 then went into a clean-clone CI run (2026-12-24, commit "Notes: the
whole-circuit tolerance, xtrtol 12, the width sweeps and the no-load peak at three tolerances"). At ff_cold
the runs of converter (change to 1.8 and 2.5 V), state_change, eff_1v8_80ma, eff_1v2_20ma and the model
bench stopped with a time step too small, most of them at the supply trace node (xb.sup_l), after 0.02 to
1.5 us. The same testbenches with xtrtol 12 in place of reltol 2e-3 (`signoff sim` at ff_cold and ss_cold,
same day) stopped in state_change and eff_1v8_80ma at ff_cold and in load_step at ss_cold. Both settings
fail the condition that every testbench runs to its end at every corner, so the whole-circuit testbenches
run at reltol 1e-3 and xtrtol 7 with the pulse clock again. That run took 14 834 s of CPU for the build and
`signoff run` before it stopped at the failed rows, with the stopped ff_cold runs counted only up to their
stop.

Counts of a 0.3 us copy of eff_1v8_80ma at tt (`.option acct`, through `signoff sim`, 2026-12-24, base
commit "Notes: the noise run of loop_gain, and the model's defaults"):

| setting | accepted | rejected | iterations | CPU (user) |
|---|---|---|---|---|
| reltol 1e-3, pulse clock | 6 210 | 2 353 | 32 749 | 108 s |
| reltol 2e-3, smooth clock | 3 983 | 1 524 | 23 523 | 85 s |
| xtrtol 12, reltol 1e-3, smooth clock | 4 346 | 1 707 | 25 377 | 73 s |

Iterations fell by 28% with reltol 2e-3 and by 23% with xtrtol 12. The CPU column moves with the machine's
load (six to nine other runs), so the iterations are the figure to compare.

Every run below is `signoff sim signoff/morbuck.toml BENCH --corner CORNER` of 2026-12-24 on the same base
commit, from the schematic with the extracted segments, in one worktree for each setting and corner. CPU is user
plus system time from `/usr/bin/time`. For the model bench it is only the whole-circuit run. Other ngspice
runs shared the machine, so CPU varies by about 15% between runs of one setting, and the counts above are
the firmer figure. Where no baseline was rerun, the figure marked CI comes from the CI run on commit "CI: the
stock OpenROAD flow's home and tools". Its circuit and testbenches are the same, and the rerun baselines
matched its figures.

| testbench | corner | figure | reltol 1e-3 | reltol 2e-3 | difference |
|---|---|---|---|---|---|
| converter | tt | output error, % | 0.842 | 0.836 | -0.006 |
| converter | tt | start-up, us | 1.906 | 1.906 | +0 |
| converter | tt | settling to 1.8 V, us | 0.641 | 0.641 | +0 |
| converter | tt | settling to 2.5 V, us | 0.531 | 0.547 | +0.016 |
| converter | tt | start-up overshoot, % | 5.023 | 5.023 | +0 |
| converter | tt | coil peak, mA | 410.6 | 411.4 | +0.78 |
| converter | tt | device margin, V | -1.419 | -1.408 | +0.0104 |
| converter | ss_hot | output error, % | 0.702 | 0.714 | +0.012 |
| converter | ss_hot | start-up, us | 2.453 | 2.438 | -0.015 |
| converter | ss_hot | settling to 1.8 V, us | 0.984 | 0.984 | +0 |
| converter | ss_hot | settling to 2.5 V, us | 0.734 | 0.734 | +0 |
| converter | ss_hot | start-up overshoot, % | 5.364 | 5.269 | -0.095 |
| converter | ss_hot | coil peak, mA | 306.8 | 306.7 | -0.03 |
| converter | ss_hot | device margin, V | -1.209 | -1.224 | -0.0151 |
| state_change | tt | settling, us | 1.094 | 1.094 | +0 |
| state_change | tt | settling, S1 first, us | 1.094 | 1.094 | +0 |
| state_change | tt | settling, S0 first, us | 1.094 | 1.094 | +0 |
| state_change | tt | reverse current, mA | 145.2 | 145.1 | -0.12 |
| state_change | tt | device margin, V | -0.7498 | -0.7302 | +0.0196 |
| state_change | ss_hot | settling, us | 1.25 | 1.25 | +0 |
| state_change | ss_hot | settling, S1 first, us | 1.25 | 1.25 | +0 |
| state_change | ss_hot | settling, S0 first, us | 1.25 | 1.234 | -0.0156 |
| state_change | ss_hot | reverse current, mA | 144 | 143.8 | -0.18 |
| state_change | ss_hot | device margin, V | -0.8125 | -0.7686 | +0.0439 |
| eff_1v8_80ma | tt | efficiency, % | 77.2 | 77.05 | -0.155 |
| eff_1v8_80ma | tt | output, V | 1.809 | 1.808 | -0.0003 |
| eff_1v8_80ma | tt | ripple, mV | 31.06 | 31.77 | +0.713 |
| eff_1v8_80ma | tt | coil minimum, mA | 19.4 | 19.41 | +0.006 |
| eff_1v8_80ma | tt | device margin, V | -0.7477 | -0.702 | +0.0457 |
| no_load | tt | hs_vgs_peak_v | 3.614 | 3.611 | -0.0031 |
| no_load | tt | hs_vds_peak_v | 4.444 | 4.431 | -0.0127 |
| no_load | tt | ls_vgs_peak_v | 3.624 | 3.619 | -0.0053 |
| no_load | tt | ls_vds_peak_v | 4.198 | 4.19 | -0.008 |
| no_load | tt | pvin_ring_v | 0.0158 | 0.0158 | +2.9e-05 |
| no_load | tt | device_margin_v | 0.156 | 0.1687 | +0.0127 |
| no_load | tt | highest output, V (vout_max_v) | 1.2239 | 1.2191 | -0.0048 (0.40%) |
| no_load | tt | vout_end_v | 1.199 | 1.199 | +0 |
| no_load | tt | coil_max_a | 0.0296 | 0.0295 | -9e-05 |
| no_load | tt | vc_min_v | 0.6679 | 0.6679 | -2e-05 |
| no_load | tt | coil_max_ma | 29.6 | 29.51 | -0.09 |
| eff_1v8_80ma | ss_hot | efficiency, % | 74.2 (CI) | 74.18 | -0.02 |
| eff_1v2_20ma | tt | efficiency, % | 59.6 (CI) | 59.56 | -0.04 |
| eff_1v2_20ma | ss_hot | efficiency, % | 54.1 (CI) | 54.06 | -0.04 |
| load_step | tt | recovery, us | 0.86 (CI) | 0.8625 | +0.003 |
| load_step | ss_hot | recovery, us | 0.91 (CI) | 0.9094 | -0.001 |
| model | tt | whole-circuit efficiency, % | 76.19 (CI) | 75.96 | -0.23 |
| model | tt | agreement, points | 1.03 (CI) | 0.79 | -0.24 |
| model | ss_hot | agreement, points | 0.16 (CI) | 0.18 | +0.02 |
| restart | tt | lowest output, V | 1.791 (CI) | 1.7913 | +0.0003 |
| control_current | tt | control current, mA | 1.36 (CI) | 1.363 | +0.003 |

The runs with reltol 2e-3 for which no baseline was rerun printed these device margins: eff_1v8_80ma at
ss_hot -0.775 V, eff_1v2_20ma -0.257 V (tt) and -0.302 V (ss_hot), load_step -0.841 V (tt) and -0.864 V
(ss_hot), control_current -0.607 V and restart +0.115 V. The largest moves that stayed within tolerance were the device margins of eff_1v8_80ma and
state_change at ss_hot (+0.046 and +0.044 V, against 0.05 V) and the whole-circuit efficiency of the model
bench at tt (-0.23 points, against 0.3).

| testbench | corner | simulated | CPU, reltol 1e-3 | CPU, reltol 2e-3 | per us, 1e-3 | per us, 2e-3 |
|---|---|---|---|---|---|---|
| converter | tt | 6.0 us | 2248 s | 1410 s | 375 s | 235 s |
| converter | ss_hot | 6.0 us | 1667 s | 1203 s | 278 s | 200 s |
| state_change | tt | 4.6 us | 1569 s | 1280 s | 341 s | 278 s |
| state_change | ss_hot | 4.6 us | 1502 s | 1041 s | 327 s | 226 s |
| eff_1v8_80ma | tt | 1.51 us | 482 s | 363 s | 319 s | 240 s |
| eff_1v8_80ma | ss_hot | 1.51 us | not run | 390 s |  | 259 s |
| eff_1v2_20ma | tt | 1.51 us | not run | 459 s |  | 304 s |
| eff_1v2_20ma | ss_hot | 1.51 us | not run | 394 s |  | 261 s |
| load_step | tt | 1.5 us | not run | 418 s |  | 279 s |
| load_step | ss_hot | 1.5 us | not run | 375 s |  | 250 s |
| model, whole-circuit run | tt | 1.51 us | not run | 368 s |  | 244 s |
| model, whole-circuit run | ss_hot | 1.51 us | not run | 340 s |  | 225 s |
| restart | tt | 2.2 us | not run | 298 s |  | 135 s |
| no_load | tt | 1.2 us | 238 s | 167 s | 199 s | 139 s |
| control_current | tt | 1.01 us | not run | 283 s |  | 280 s |

The width sweeps at tt, and the checks of no_load, were run afterwards in the same way (2026-12-24, same
base commit):

| testbench | figure | reltol 1e-3 | reltol 2e-3 | xtrtol 12 | difference at 2e-3 |
|---|---|---|---|---|---|
| width_sweep | width changes | 2 | 2 | 2 | 0 |
| width_sweep | VC step, mV | 80.53 | 79.65 | 80.13 | -0.88 |
| width_sweep | device margin, V | -0.2383 | -0.2349 | -0.2342 | +0.0034 |
| width_sweep_1v8 | width changes | 2 | 2 | 2 | 0 |
| width_sweep_1v8 | VC step, mV | 49.18 | 47.74 | 48.69 | -1.44 |
| width_sweep_1v8 | device margin, V | -0.5441 | -0.5009 | -0.5218 | +0.0432 |
| width_sweep_1v2 | width changes | 2 | 2 | 2 | 0 |
| width_sweep_1v2 | VC step, mV | 61.69 | 61.81 | 61.87 | +0.12 |
| width_sweep_1v2 | device margin, V | -0.6132 | -0.5795 | -0.5837 | +0.0337 |

| no_load at tt | highest output | against reltol 1e-3 |
|---|---|---|
| reltol 1e-3, pulse clock (the row's setting) | 1.22390 V | |
| reltol 1e-3, smooth clock | 1.22388 V | -0.02 mV |
| reltol 2e-3, smooth clock | 1.21910 V | -4.8 mV |
| xtrtol 12, reltol 1e-3, smooth clock | 1.22092 V | -3.0 mV |
| reltol 1e-4, pulse clock | 1.22459 V | +0.7 mV, over the row's 1.224 V |

The other xtrtol 12 figures against reltol 1e-3: converter output error 0.845 and 0.710% (tt, ss_hot), start-up
1.906 and 2.453 us, device margin -1.414 and -1.218 V; state_change settling 1.094 and 1.250 us, margin -0.732
and -0.823 V; eff_1v8_80ma 77.09 and 74.15%; eff_1v2_20ma 59.72 and 53.97%; load_step 0.8625 and 0.9094 us;
model agreement 0.757 and 0.058 points; restart 1.7912 V; control current 1.361 mA.

At ss_cold and ff_cold, xtrtol 12 gave: converter output error 1.261 and 0.795%, start-up 2.109 and 1.578 us;
eff_1v2_20ma 63.78 and 61.35%; model agreement 0.195 and 0.378 points; at ss_cold eff_1v8_80ma 76.31% and
state_change settling 1.094 us. The other three runs stopped (above).

## Block testbenches of the run

power_stage reruns its 36 ns deck on 40 sample-corner runs, and the planted dead-time fault replays them. Its
operating point failed Newton and both gmin steppings on the latches of gate_timing before source stepping
converged, and its 10 ps print step also capped the time step. A run at tt on nominal devices (`.option
acct`, 2026-12-24):

| deck | total iterations | transient iterations | accepted points | analysis time | dead time |
|---|---|---|---|---|---|
| 10 ps print step, gmin steppings first | | | | 16.9 s | 0.2439 ns |
| 50 ps step ceiling, gmin steppings first | 7 425 | 4 184 | 1 033 | 11.7 s | 0.2454 ns |
| 50 ps step ceiling, source stepping at once (`gminsteps=0`) | 4 630 | 4 184 | 1 033 | 5.2 s | 0.2454 ns |

The operating point is the same either way. Over 10 samples the kept deck gave 0.2317 ns at tt, 0.3887 ns at
ss_hot, 0.2816 ns at ss_cold and 0.1539 ns at ff_cold (0.1536 ns with the old deck at ff_cold), with 64 to 78 s
of CPU for 10 samples against 192 s, and the planted fault still reads -0.29 ns at tt.

The same decks at ss_hot (sample 1 of power_stage, copies with `.option acct` of the decks of the last CI
run, 2026-12-24):

| deck at ss_hot | total iterations | transient iterations | accepted points | rejected | analysis time | figure |
|---|---|---|---|---|---|---|
| power_stage, old | 13 410 | 10 560 | 3 696 | 3 | 14.0 s | dead time 0.3926 ns |
| power_stage, kept | 4 041 | 3 829 | 959 | 140 | 5.7 s | dead time 0.3967 ns |
| model control deck, old | 15 021 | 14 350 | 4 939 | 10 | 40.2 s | AVDD 1.35544 mA |
| model control deck, kept | 5 614 | 4 943 | 1 205 | 163 | 14.1 s | AVDD 1.35569 mA |
| model stage deck, old | | | | | 38.4 s of CPU | stage power 25.094 mW, dead-time share 0.1042 |
| model stage deck, kept | | | | | 20.1 s of CPU | stage power 25.072 mW, dead-time share 0.1046 |

The stage deck runs its transients from a control section, so `.option acct` printed no counts for it.

The model bench's stage and control decks stepped at their 10 ps print step as well. With a 50 ps ceiling
the stage deck took 14 s of CPU against 38 s (the stage's power moved by 0.2%, the dead-time share by 1.3%),
and the control deck 23 s against 54 s (AVDD current +0.24%). Source stepping alone saved nothing there.

The trim search was left as it is. Its cycle deck's operating point also needs gmin stepping, but source
stepping at once moved the current at low-side turn-off of one cycle from -12.8 to -17.0 mA, because the
operating point decides the state in which the ZCD latch starts.

## CI run of the run schedule and static shifters

A clean clone's `bash .ci/run` with an empty HOME on commit "Converter: the change run reads 2.5 V 1.0 to
1.3 us after its change, as before the merge; 2.8 us" (2026-12-24) ended with exit 0 after 57 minutes:
`signoff run signoff/morbuck.toml` 3 354 s of wall time and 22 392 s of CPU as `.ci/run` prints it, `signoff
run signoff/power_segment.toml` 28 s and 102 s, then `171 passed, 0 failed`. Every row met before is met,
and the pending rows are those of the run before. Against the CI run before (25 277 s):

| change | simulated time or cost | effect on the CPU |
|---|---|---|
| second pin order of the state change at tt alone (three runs of 2.3 us fewer) | 6.9 us less | about -1 900 s |
| the changes to 1.8 and 2.5 V in one run of 2.8 us | 0.8 us less | about -200 s |
| level_up_static on the ten static lines | 8 to 12% of each whole-circuit iteration | about -1 500 s, partly hidden by the machine's load |
| power_stage and the dead-time fault | a third of the CPU a run | about -800 s |
| model stage and control decks | less than half | about -200 s |

The sum is larger than the 2 885 s the total fell by, because the CPU a simulated microsecond moves by 10 to
15% with the machine's load. The whole-circuit runs now simulate 68.8 us (14.13 us a corner and 12.26 us
at tt alone) at about 280 s of CPU a simulated microsecond, which is still 1.4 times the 200 s of the bar.
The bar of 14 000 s is missed by 8 400 s and the aim of 10 000 s by 12 400 s. A 2-core machine would need
about three hours.

Three attempts are recorded above: the looser tolerances (both stopped runs at the cold corners), the
typed running states for the efficiency windows (one stopped at ss_hot, two did not settle within 0.3
points), and the schedule with fewer devices, which gave the 11% kept. What remains is the cost of each
clock period's edges: fewer distinct internal edges in gate_timing and the segment drivers, and a clock
edge without breakpoints that keeps the cold corners running.

A CI run before this one (commit "Notes: the whole-circuit tolerance, xtrtol 12, the width sweeps and the
no-load peak at three tolerances", with reltol 2e-3) read 1.266% of regulation at ss_cold, because the merged
converter run then read 2.5 V only 0.7 to 1.0 us after its change (notes above, run schedule).

## The 2.5 V state from 3.0 V

regulation_3v0 runs the whole circuit at 2.5 V and 90 mA from 3.0 V for 1.3 us at each of the four corners,
from a running state (output, VC, soft start and logic typed), and reads the mean output from 1.0 to 1.3 us.
At tt (2026-12-25, schematic blocks, `rusage all` in a copy of the deck) it took 20 236 accepted and 6 621
rejected time points, 101 389 Newton iterations and 206 s of analysis time, about 158 s a simulated
microsecond: the switching at a duty near 0.92 leaves fewer edges inside each period than the lighter
loads. Its first run at ff_cold took 260 s. The bench adds 5.2 us of simulated time and about 900 s of
CPU to a CI run.

In its first clean-clone CI run (commit "Upper clamp of VC at the ramp's own peak, so 2.5 V holds at 90 mA
from 3.0 V at every corner") the run at ss_hot stopped 0.747 us in with a time step too small, trouble
with node ibias_src. The waveforms up to the stop are quiet: the high side on, the ramp rising, and the
clock's falling edge at 747.19 ns, after which every node dithers by about 1 mV at a 10 ps spacing until
the step collapses. The converter's change run passes the same state (2.5 V, 90 mA, 3.0 V, ss_hot) in
the same CI run. A step ceiling gets it through: at ss_hot, 100 ps took 23 072 accepted and 5 910
rejected points, 104 613 iterations and 235 s, and read 2.5193 V; 50 ps took 32 373 and 3 779 points,
121 943 iterations and 272 s, and read 2.5194 V (2026-12-25, schematic). The deck keeps 100 ps. At tt
the ceiling costs 10%: 24 222 accepted and 6 148 rejected points, 110 509 iterations and 227 s against
20 236, 6 621, 101 389 and 206 s with the default, and the output moves from 2.51222 to 2.51227 V; at
ss_cold and ff_cold it took 24 366 and 25 430 accepted points, 111 841 and 116 532 iterations, 238 and
241 s, and read 2.5122 and 2.5083 V, as with the default (2026-12-25, schematic, `rusage all` in copies of
the deck). loop_gain's 112 ns transient of ramp_generator, which sets the ramp's amplitude and TOP
before each operating point, adds about 1 s to each of its cases.

## Start into no load

start_no_load starts the whole circuit from reset into no load at tt and runs 3.0 us, the length of the
converter's start run: on the degenerated soft start the output enters 2% of 1.2 V at 1.45 us and has no
pulse after about 1.8 us, so the last 1.2 us show it flat at 1.2165 V and falling at about 0.9 mV/us. At
tt it took 51 161 accepted and 17 564 rejected time points and 254 099 iterations (`rusage all` in a copy
of the deck, 2026-12-25) and 516 to 578 s of analysis time, about 190 s of CPU a simulated microsecond. The runs now simulate 15.43 us a corner and
15.26 us at tt alone (77.0 us in all).

In the clean-clone CI run on the degenerated soft start (commit "soft_start: a degenerated steering pair
lands the reference over about 1 us, so a start into no load stays within 2% of 1.2 V") no_load saw no
high-side pulse in its 1.2 us and read 1.1998 V, against 1.22399 V in the CI run before. Copies of the deck
to 0.6 us at tt with SS, VC and FB saved (2026-12-25), one on each soft start, run alike: SS is pulled from
its typed 1.6 V to about 1.19 V in the first nanoseconds, while the bridges hold RUN low, and stays far
above VREF; VC climbs from its clamp toward the valley at about 0.05 V/us and reads 0.6913 V on the degenerated
soft start and 0.6930 V on the two-rate one at 0.59 us, against a valley of 0.715 V. The first burst of pulses therefore comes near the end of the 1.2 us
window, and a few millivolts of VC decide whether the run sees it; the figure of no_load_vout is not a
margin on the skipping regime (pending no_load_window).

## Start into no load at every corner, and a 4.0 us start run

start_no_load now runs at every corner (tt and ff_cold from 3.6 V, ss_hot and ss_cold from 3.0 V), three
3.0 us runs more, each about 52 000 accepted and 18 500 rejected time points and 265 000 iterations
(copies of the deck with `rusage all`, 2026-12-25: 51 510, 18 470 and 260 956 at ss_cold, 53 683, 18 068
and 266 611 at ff_cold). The converter's start run is 4.0 us, since the sag after the narrowing at ss_hot
now bottoms at 3.03 us; at ss_hot the 4.0 us copy took 73 550 accepted and 28 092 rejected points and
384 890 iterations against 55 183, 21 127 and 287 884 over 3.0 us, a third more. The runs simulate 19.43 us
a corner and 12.26 us at tt alone (90.0 us in all, against 77.0 us).

The clean-clone CI run on these (commit "pending: startup_no_load_3v0 is expected met with the start-up
window of width_select", 2026-12-26) took 29 424 s of CPU and 4 158 s of wall time. The machine was slower
than the one of the runs before: the baseline copy of start_no_load at ss_cold, alone on its core, took
775 s for 50 159 accepted and 17 633 rejected points and 252 558 iterations, where the tt run of nearly the
same counts took 516 to 578 s before, so an iteration took about 1.4 times as long. In the CI run the
converter's start printed 402 to 481 s of CPU a simulated microsecond with every core busy, against 261
for the same run alone on its core (signoff sim at ss_hot, 2026-12-25). The start_no_load rows now come
first among the own rows, so that signoff starts their four runs before the shorter own benches; a
second clean-clone CI run with that order (commit "README, datasheet, review table, pending, notes and
start-up plot: figures of the clean-clone CI run with the start-up window of width_select") gave the same
figures in 28 608 s of CPU and 4 263 s of wall time, so the order did not shorten the wall time: the four
runs still start only after the benches of the specification's rows.
