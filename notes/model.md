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
