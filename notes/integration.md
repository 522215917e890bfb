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

## Whole-circuit start near steady state

With `.ic` on VOUT and SS the first time step failed (time step too small at 0.2 ps on the AVDD bond wire).
Without `.ic`, the logic preset into regulation but SS at its rail, the stage started with no soft start and
drew 2.3 W of inrush in the first 0.3 us. Neither start is usable yet, so the steady-state testbenches do
not give a figure.
