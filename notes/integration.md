# Integration notes

Design failures met while building the top level, the width logic and the comparators, each with its cause
and its fix.

## width_select changed state at reset release

The first agreeing pair of S samples after reset came from the synchroniser's reset value (00), so the logic
took 00 as its state and then saw the real pins as a state change. It forced CCM for 64 cycles straight out
of reset. A three-stage `primed` shift register now holds off the first state load until the synchroniser is
filled with real samples. Covered by the width_select testbench case "no forced CCM at start".

## The spare code 10 restarted forced CCM

The state register held the raw S code, so 00 to 10 (both 1.2 V) counted as a change. The logic now stores
the decoded output level, and a change of code within one level is no event. Covered by the testbench case
"spare code keeps 1.2 V without forced CCM".

## level_detector hysteresis had the wrong sign

The hysteresis current was switched on while HIGH was high, which raised the threshold after a trip and gave
4 mV of hysteresis. It is now switched on while HIGH is low, so the rising threshold sits above the falling
one: 327 mV above VALLEY rising, 54 mV of hysteresis (level_detector_tb at tt).

## zcd_comparator tripped as soon as blanking ended

The sense node is clamped to PGND while the low side is off, which is the tripped state, and the sensing
drain d1 had over 100 fF on it. After LS_ON rose, d1 took several nanoseconds to fall, so TRIP rose at the
end of blanking with 53 mA still in the coil. d1 is now held low while the low side is off, and the mirror
devices were halved in width at half the length to cut the drain capacitance. The comparator still takes
about 2.6 ns from threshold to TRIP at 48 mV/ns, so the mid-code offset was raised to 60 uA to absorb it at
1.2 V. The delay makes the residual depend on the slope, which is why 1.8 V misses at ss_hot (zcd_trim).

## Testbench current into IB

A first comparator testbench pushed its 10 uA into the IB pin instead of sinking it, which starved the tail
mirror and read as an inverted comparator. IB sinks current out of the block (`Ib ib_src 0 10u`).

## Peak probes under save

`.meas ... par()` makes hidden nodes that a `save` list leaves out, so the peak measures failed. The board
fixture now computes the device and supply peaks in B sources inside the board and saves those nodes.

## High-side pulses cut to 0.3 ns by the PWM latch

The first whole-circuit runs never reached a steady duty cycle: VC climbed above the ramp and the high side
stayed on, or the pulses were about 1.5 ns wide whatever VC was. The modulator testbench (ramp_generator,
pwm_comparator and gate_timing) showed the cause. OFF stays high from the previous cycle until the ramp has
reset and the comparator has recovered, about 1.1 ns after CLK at tt, and the set-dominant blanking pulse of
the PWM latch lasted only 0.7 ns. The latch was reset as soon as blanking ended, so every high-side pulse was
a runt (duty 1.8 % at VC for 22 % and 55 %). Lengthening the blanking to 2 ns fixed the duty (31 % and 62 %)
but left a 2 ns minimum on time, too long for light loads. The latch is now set only once OFF has fallen
after the edge, and a cycle in which OFF never falls is skipped (notes on pulse skipping). The modulator
testbench gives 21.5 % and 54.4 % at VC for 22.3 % and 54.7 %.

## Logic outputs at the operating point

The bridges report every d_cosim output low until the first time step. With outputs complemented in the
wrapper, every level-shifted control line was high at the operating point: run, all four enables, all three
divider legs, dcm_mode and force_ccm, with the correct values about 1.5 ns later. With all three legs on, FB
started near 0.26 V instead of 0.6 V and took tens of nanoseconds to recover, long enough for the error
amplifier to drive VC above the ramp, and the start from reset began with the soft start charged. The
wrapper now passes the logic outputs unchanged and the output bridges invert, as the output cells of the
logic would, so the operating point sees every control line low, which is the stage off as in reset. The
near-steady-state testbenches still set FB, VOUT, SS and VC in `.ic`.

## Whole-circuit start near steady state

With `.ic` on VOUT only, the operating point found one of the switches on with LX tied to VOUT through the
coil, so the coil started with up to 0.8 A, and the first step failed (time step too small). The testbenches
now also set LX to VOUT and hold HS_ON and LS_ON low for the operating point, so the coil starts without
current and both switches start off.

A load written as a fixed current (the state change testbench) failed at the first step too, because VOUT
had no capacitance without an inductor in series, so the current had nowhere to come from. The board now
carries 100 pF of load input capacitance on VOUT.

## Runs stopped with a time step too small

With `abstol=1e-9 chgtol=1e-13 vntol=1e-5` (looser than ngspice's defaults, chosen for run cost), four
of the whole-circuit runs at tt stopped part way with "Timestep too small", always at the same time for
the same deck: eff_1v2_20ma at 0.612 us and load_step at 0.781 us (cause unrecorded), the change to
2.5 V at 1.286 us, and the state change with S1 first at 0.46 us (trouble at the supply trace node, after
forced CCM returned current to PVIN). The step was cut to delmin and then by eight again, so the Newton
iteration failed even for a vanishing step: a convergence failure, not a breakpoint clash.

Each failing point was rerun to just past it with one change (runs in build/dev, tt):

| change | eff_1v2 at 0.61 us | change to 2.5 V at 1.29 us | S1 first at 0.46 us |
|---|---|---|---|
| itl4 = 40 | stops | | |
| itl4 = 100 | stops | | |
| rshunt = 1 Gohm | passes | | |
| itl4 = 100 and rshunt | passes | passes | stops at 0.43 us |
| reltol 1e-4 | | | passes, 1.6 times the CPU |
| default abstol, chgtol and vntol | | | passes |
| default abstol, chgtol, vntol and rshunt | passes | (runs in the converter testbench) | passes |

The configuration now keeps ngspice's absolute tolerances and adds `rshunt=1e9`: 1 Gohm from every node
to ground, a few nA against the 10 uA of the smallest bias branch. Nodes between two off devices (the
stacked gates of gate_timing, level shifter nodes while their input is idle) otherwise float, and the
iteration wanders on them. The price is about 1.5 times the CPU of the looser tolerances.

## Start from reset not settled in 2.5 us

The start from reset at 1.2 V and 20 mA ended at 1.29 V after 2.5 us, 7.5% high, while FB sat at VREF.
The soft start reaches 1.2 V only 3.4 us after RUN (its budget is 2 to 4 us), so after 2.5 us it had just
handed over to VREF. While SS ramps, the output leads twice SS by about 50 mV (the current that charges C1
and C3 of the compensation flows through the divider), and when SS passes VREF the integrator holds VC at
the level that was charging the output capacitor. The output then overshoots to about 1.31 V and, with
the ZCD keeping the low side off, falls only as fast as the 20 mA load discharges 100 nF. The width logic
sees CCM cycles while the output charges and runs four segments, so no DCM flag comes during the start.
The start run was then made 4.0 us, with the 1.2 V figure the mean over 3.5 to 4.0 us (it later ran
3.0 us, and now runs 4.0 us with the figure over 3.7 to 4.0 us; notes on the soft start). A smaller
overshoot needed a soft start that slows as it approaches VREF, which the notes on the soft start describe.

## Load step recovery judged on the ripple

The load step at tt recovered in 1.19 us by the first measurement, which held every sample of VOUT to the
1% band (18 mV at 1.8 V). At 90 mA the output carries about 30 mV peak to peak of switching ripple and
spikes from the 0.3 nH ESL of the output capacitor, so the samples of a settled output still touch the
band, and the figure was the time at which the ripple happened to stay inside it. The output value that
the specification asks about is the regulated level: the measurement now takes the mean over each
15.625 ns clock period and holds those means to the band (measure::period_means, with tests). The same
run gives 0.80 us that way; the testbench prints the figure with the ripple (1.19 us) beside it. The
start-up time and the settling times of the converter and state change testbenches are judged the same
way: on the raw samples the start-up read 3.95 us only because ripple spikes touched the 2% band up to the
end of the run, against 2.81 us on the period means.

## No DCM at 2.5 V: the high side starts 3 ns after the clock edge

The width sweep at 2.5 V (3.3 V supply, tt) kept four segments and the ccm setting while the load went from
40 mA down to 22 mA and back: not one DCM flag. A 0.5 us run at 22 mA (build/dev, saving LX, TRIP,
DCM_FLAG, the gate commands and the coil current) shows why. The PWM latch is set only once OFF falls after
the clock edge, so the high side waits for the ramp to reset below VC (about 1.3 V here) and for the
comparator: it turns on about 3.0 ns after the clock edge. Until then the low side stays on, the coil
current, still +28 mA at the edge, reverses, and the ZCD trips about 2.5 ns after the edge at -31 mA. The
flag needs the trip 2.9 ns before the edge, so the cycle counts as CCM, and the coil swings from -48 to
+48 mA around a 22 mA load. At 1.2 V and 1.8 V the on time is short and the ZCD trips well before the
edge, which is why the other runs flag DCM.

Open: the set of the PWM latch must not wait for the ramp reset at high duty. Either a faster ramp reset
(OFF falling within about 1 ns) or a set at the clock edge that a separate VC-below-valley signal blocks
would restore the intended timing. Until then the sweep shows no toggling, but it also shows no narrowing
at 2.5 V, and the VC step at a setting change is not measured (both in the pending list).

## State change runs stop at ff_cold

In the clean-clone CI runs of 2026-12-22 and 2026-12-23 the state change testbench at ff_cold stopped in
both pin orders with a time step too small at the supply trace node xb.sup_l (0.41 and 0.49 us, each shortly after forced CCM starts returning coil
current to PVIN), with the tolerances that carried every tt run. The same node stopped the S1-first run
at tt before the absolute tolerances went back to ngspice's defaults. The supply trace is 5 nH with 50
mohm into the 1 uF capacitor; with the faster devices of ff_cold the reverse current edges are steeper.
Two attempts, each the state change testbench at ff_cold alone (`signoff sim ... state_change --corner
ff_cold`, 2026-12-23):

1. A 1 ohm loss resistor across the 5 nH supply trace (damping above about 30 MHz, as a trace's skin effect
   does): both pin orders still stopped with a time step too small, now at the PVIN bond wire node
   xb.pvin_1 (0.38 and 0.54 us). The stiff part is the PVIN bond wires and input_decap when the high side
   returns reverse coil current, not the trace. Not kept.
2. reltol 1e-4 for this testbench alone: both pin orders ran through, and the settling time at ff_cold
   was 0.69 us (S1 first) and 0.64 us (S0 first), peak reverse coil current 392 mA, lowest VC 0.68 V.
   Each run took 3000 s of CPU for its 2.3 us, 1300 s a microsecond, more than twice the rate at reltol
   1e-3. In CI the converter runs took 1.3 to 1.75 times the CPU a microsecond of the quieter runs and
   got about half a core each while up to 15 runs shared the 8 cores; 50 minutes of CPU grown by that
   factor is 65 to 88 minutes before the sharing, against the testbench's 90-minute limit of wall time.
   Not kept: the row stays pending with this figure.

Open: the reverse current edge at the high side's turn-off with the PVIN bond wires is what the solver
cannot follow at ff_cold. A gate drive that turns the high side off more slowly while the coil current is
negative, or a third attempt with a smaller maximum time step only around the state change, comes next.

## Peaks at ff_cold in the change to 2.5 V

Read from the logs of the clean-clone CI run of 2026-12-23 (schematic): in the converter testbench's change
from 1.8 V at 60 mA to 2.5 V at 90 mA at ff_cold, PVIN rings by 0.73 V against the supply and the high side
sees |VDS| up to 6.1 V, both 0.12 to 0.14 us after S changes, in the forced CCM that follows while the coil
current rises to charge the output; the low side's |VGS| reaches 4.2 V in the same run. At tt the worst of
every testbench is 0.45 V of ringing and 5.6 V of |VDS|. The ringing is the failing case of the first plan
review's R3 (0.6 to 0.7 V) coming back at the fast corner. The suspected cause, not yet shown by a run: the
four segments switch the larger coil current with the faster gate edges of ff_cold through the 1 nH PVIN and
LX bond wires, and the damping of input_decap, sized at tt, does not hold it. The |VDS| figure adds the LX
bond wire's ringing to the supply.

Open, not yet fixed: gate edges that do not speed up at ff_cold (a driver whose strength is set by a
bias current rather than the supply), a lower damping resistance in input_decap, and a peak row on the
device ratings of the kit so that the corner is judged rather than printed. Listed in signoff/pending as
device_peaks.

## Control pins ring behind their bond wires

The board fixture puts a 1 nH, 50 mohm bond wire on each of AVDD, AGND, DVDD and the VOUT sense pin. On the
chip side those pins carried only device and wire capacitance, so each loop was an LC with a Q over 50 and a
resonance of one to several GHz, struck at every clock, gate and logic edge. pin_damping_tb (`signoff sim
benches/blocks/blocks.toml pin_damping_tb --corner tt`, 2026-12-23, schematic, with stand-in capacitors of
20 pF on AVDD, 5 pF on DVDD and 3 pF behind the sense pin) shows peak loop impedances of 852 ohm on AVDD,
1930 ohm on DVDD and 2500 ohm on the sense node.

Found through the run cost: a 0.45 us piece of the 1.8 V, 80 mA testbench at tt took 257 s with the fixture's
bond wires, and 128 s with the AGND and sense bond wires shorted as a trial, with the time points per clock
period falling by the same factor. The simulator's step followed the GHz ringing of those loops, which is
also noise on the control supplies and on the feedback input. Trials with ideal parts, each the same 0.45 us
piece, 2026-12-23: damped decoupling on AVDD and DVDD alone 218 s; with it, a series resistor on the sense
pin 151 s; an AC tie of AGND to PGND 167 s; both 135 s. The bond resistances of PVIN and PGND, the LX bond
wire and the clock edge moved the cost by under 5%.

Fix: the new leaf cell pin_damping. AVDD and DVDD each get a MIM decoupling capacitor (200 pF and 100 pF)
behind 3 ohm of rsil, near the characteristic impedance of their loop with the AGND bond wire; AGND gets
100 pF behind 3 ohm to PGND, which damps it without a DC path between the two grounds; and the VOUT pin
reaches the divider and the compensation through 100 ohm, with R1 and R3 each made 100 ohm shorter so that
the ratio and the zero stay where they were. pin_damping_tb then shows peak impedances of 4.4 ohm on AVDD,
4.1 ohm on DVDD and 102 ohm on the sense node (the series resistor itself).

Trade found in the CI run of 2026-12-23 on a clean clone: with pin_damping in place, the state change
testbench at tt now stops as ff_cold did, with a time step too small at the supply trace node (0.48 and 0.43
us), at the moment the low side turns off with about -0.35 A of coil current after forced CCM starts and LX
flies up to PVIN (read from a copy of the ff_cold deck with the switch node, gates and supply nodes saved).
Four trial runs of the S1-first testbench at tt to 0.56 us, each from a copy of the CI deck (2026-12-23): without
the AC tie of AGND to PGND it ran through; without the sense resistor it ran through; without both it ran
through; with 2 pF on each board node between a bond wire and its resistance it stopped at PVIN instead. The
stop is a solver fragility at that commutation that small changes move, not a failing circuit: with reltol
1e-4 the ff_cold runs passed it and settled in 0.69 us (S1 first) and 0.64 us (S0 first), each in 3240 to
3290 s of wall time while sharing the machine with the CI run. Not yet fixed; the row stays pending. Next:
the commutation itself (a low-side turn-off that does not cut -0.35 A in a fraction of a nanosecond), or a
tighter tolerance for this testbench alone, now that its runs cost half as much.

## Waveforms at ss_hot, second circuit

Copies of four CI decks were run at ss_hot with the netlist of the clean-clone CI run of 2026-12-23 (extracted
segments), saving LX, segment 0's gates, PVIN and the coil current (2026-12-23, outside CI):

| testbench | window | coil current | LX | LX under -0.5 V a cycle | both power gates on |
|---|---|---|---|---|---|
| eff_1v8_80ma | 0.75 to 1.5 us | 31 to 141 mA, CCM, four segments | -1.76 to 2.88 V | 1.72 ns | never |
| eff_1v2_20ma | 0.75 to 1.5 us | -24 to 74 mA, DCM, one segment | -1.30 to 3.72 V | 1.83 ns | never |
| load_step | 0.4 to 1.5 us | -26 to 162 mA, output down to 1.60 V at the step | -1.86 to 3.76 V | 1.58 ns | never |
| state_change, S1 first | 0.3 to 1.35 us | -151 to 234 mA in forced CCM | -2.10 to 4.88 V | 0.82 ns | never |

The gates never overlap, and in forced CCM the reverse current stops at -151 mA as designed. Two things the
figures alone do not show: the low side waits for LX, so LX sits more than 0.5 V below PGND for 1.6 to 1.8 ns
of every cycle, with the low side conducting in reverse, which costs efficiency (74.2% at 1.8 V and 80 mA
against 75.0% before) and is the device-peak failure; and in DCM at 1.2 V the ZCD cuts the low side at about
-24 mA, so LX flies more than 0.5 V above PVIN for 0.6 ns a cycle (the ZCD residual).

## Operating-point warnings taken for a failed run

In the clean-clone CI run of 2026-12-24 (first try) the converter's change to 1.8 V at ff_cold, with the
error amplifier's new upper clamp, found its operating point only by source stepping, after ngspice had
printed `Warning: Dynamic gmin stepping failed` and `Warning: True gmin stepping failed`. The run itself
completed, but the failure check of the side-by-side runs matched the word "failed" and dropped the whole
testbench at that corner, so no regulation, start-up or settling figure was left for ff_cold. Fix: a
warning that one homotopy step failed is no longer a failure; an error, an aborted run, a time step too
small or any other failed line still is (tests/runs.test has both cases). Read from that run's own logs,
the corner then gives 0.78% of regulation error, 1.59 us of start-up and 420.6 mA of peak coil current.

## State change at ss_hot with the logic's clean clock

A copy of the state change deck (S1 first, 1.8 V to 1.2 V at 60 mA) was run at ss_hot with LX, segment 0's
gates, the coil current, the four-segment enable and FORCE_CCM saved (scratch configuration, schematic
blocks, 2026-12-24). Forced CCM now lasts its full 64 cycles, from 0.38 to about 1.33 us. In it the coil
current reaches -114 mA at most and the ZCD's reverse threshold holds it there, the power gates never
overlap, and LX rises to 4.64 V at each reverse commutation, 1.64 V over the 3.0 V supply, which is one
of the device-peak failures (low-side VDS). After forced CCM the stage runs four segments with the coil
current between about 5 and 127 mA. The output undershoots to 1.172 V near 1.4 us, just under 2% of
1.2 V, and is back within it by about 1.55 us, which is the 1.25 us of settling that the CI run reports
at ss_hot. LX sits below -0.5 V for about 1.6 ns of every cycle (lowest -1.69 V), as in the other
testbenches.
