# Real-number model

model/morbuck_model.sv steps once a clock cycle. The coil current is followed edge to edge as straight
segments: rising with the high side on, falling with the low side on until the ZCD threshold is crossed and
the low side's turn-off delay has passed, then a tail through the body diode (or, for a reverse current, LX
flying to PVIN) and an idle stretch. The cycle mean of those segments is the averaged stage in both CCM and
DCM, and their mean squares give the conduction losses. The type-III network runs in 32 sub-steps a cycle
with its three capacitor voltages as state, because its fastest time constant (R2 with C1 in series with
C2, about 6 ns) is shorter than the period. width_select is instantiated unchanged.

## Failures met

- **Unknown logic outputs made the network NaN.** A testbench that holds RST_N low from time 0 gives no
  negedge, so width_select's outputs stay x until its reset synchroniser has clocked. `dcm_mode ? a : b`
  with an x condition blends two reals into 0, R2 became 0, and the first sub-step divided by it. The model
  now takes each logic output as high only when it is known to be high (`=== 1'b1`), the same rule as the
  d_cosim wrapper of the whole-circuit testbenches.
- **Zero slope with no current.** With the output at 0 V and no coil current the falling slope is 0, and
  the time to reach the ZCD threshold was 0/0. The slope is floored at 1 kA/s, which only matters in
  cycles that carry no current.
- **Start in regulation with x counters.** Presetting the logic for `+start_state` left force_ccm, hold and
  the run counters at x, so the ZCD threshold read as 0 and the stage ran in CCM with reverse current at
  20 mA. Every register of width_select is now preset, as the d_cosim wrapper does.
- **Segment count in a real context.** `en[0] + en[1] + en[2] + en[3]` added to a real counts in one bit,
  so four segments read as 0. The testbenches use `$countones(en)`.

## Parameters from the block testbenches

benches/model.tcl runs five short decks beside the whole-circuit run and hands their figures to the model.
Three of its first choices gave parameters that a designer could not accept:

- **Negative switching energy.** E_SW is what is left of the four-segment stage's loss after the model's
  own terms. With the low side's R i^2 counted over the whole time LX is below half the supply, and the
  dead time counted again as V_DT times the peak current, the rest came out at -14.5 pJ at tt and -48 pJ
  at ss_hot. During the dead time the low side conducts in reverse at about 1 V, where its loss is V I and
  not R i^2, and the dip at the low-to-high edge carries little current. The stage deck now counts R i^2
  only outside the dead time and measures the dead-time power itself (the mean of -V(LX) times |i| while
  LX is under -0.3 V); V_DT is the drop that gives that power at the peak current. E_SW is then 15 to 23 pJ
  at the four corners (`signoff sim ... model`, 2026-12-24).
- **Width at 60 mA.** The model took the DCM flag from the threshold crossing and a fixed VOUT term of the
  ZCD, and narrowed to two segments at tt where the circuit keeps four. The flag now follows TRIP (crossing
  plus T_ZCD, and not before the blanking, T_BLANK), and K_ZCD comes from the ZCD deck at 1.2 and 1.8 V.
  The model keeps four segments at tt, ss_hot and ss_cold; at ff_cold it still narrows, with the trip
  about 3.0 ns before the edge against the 2.9 ns of the flag.
- **Delay from TRIP to the low-side gate.** A trip placed in the sixth period of the stage deck measured
  1.32, 1.48 and 1.02 ns at tt, ss_cold and ff_cold, but at ss_hot the low side's gate rises only in the
  last nanosecond of the cycle, so no placement cut it before the next edge, and the measure failed. The
  model keeps the design value, 1.2 ns.

The whole-circuit run started with VC at 1.12 V, and its output sagged to 1.74 V and was still rising
through the efficiency window, with a stored-energy correction of 15.6 mW against about 105 mW of output.
Read from its waveform, VC settles near 1.32 V at tt, which is now its initial condition; the correction
is now -2.1, 4.9, 5.4 and -5.5 mW at tt, ss_hot, ss_cold and ff_cold (`signoff sim ... model`, 2026-12-24).

## Planted fault

tests/faults/ls_turn_on_pullup.patch types the ratioed pull-up of the low side's turn-on in gate_timing at
15 um instead of 1.5 um. The low side then turns on as soon as the high side is commanded off, and
dead_time fails at tt on all 10 samples (-0.31 to -0.29 ns). On a patched copy at tt, the model bench's
block decks gave T_DT 0.26 ns (from 0.98), V_DT 0.03 V (from 0.77), E_SW 240 pJ (from 23) and I_AVDD
1.59 mA (from 1.47), and the model's efficiency at 1.8 V and 60 mA fell from 75.2% to 70.9% (model bench
by hand, stopped after the model, 2026-12-24). The whole-circuit run was not made on the copy.

## Defaults

The model's defaults were first guesses from the loss table (4.4 ohm a segment, a gain of 1000), and the
logic bench, which runs the model without parameters, drew its load points from them. The defaults are now
the model bench's tt figures of the CI run, and the logic bench still passes all 201 checks with them
(and fails 21 with the swapped-hysteresis fault applied to a copy).
