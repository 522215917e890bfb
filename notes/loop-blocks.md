# Loop blocks

The voltage loop is built from five cells. bias copies the bench reference into one NMOS sink for each
block. The error amplifier is a folded cascode OTA with a PMOS input pair, and it compares FB with the
lower of VREF and SS. The type-III network sits around it, with the top divider resistor R1 as its input
resistor, so a change of output voltage changes only the bottom leg and the loop sees the same network in
every state. soft_start ramps SS from AGND after RUN rises.

## Ports

| cell | ports |
|---|---|
| bias | AVDD AGND IBIAS IB_EA IB_PWM IB_ZCD IB_RAMP IB_LD IB_SS |
| error_amp | AVDD AGND VREF SS FB VC VALLEY RUN IB |
| compensation | AVDD AGND VOUT FB VC DCM |
| feedback_divider | AGND VOUT FB LEG0 LEG1 LEG2 |
| soft_start | AVDD AGND RUN IB SS |

The port lists are those of `doc/blocks.md`.

## Error amplifier

The tail carries 240 uA, and the input devices (400 um by 0.5 um) sit near weak inversion for a gm of
about 1.55 mS. The SS device is placed in parallel with the VREF device, so the lower gate takes the tail
side. VC is held from below by a small differential pair that compares VC with VALLEY. When VC falls under
VALLEY the pair steals the gate current of the output NMOS cascode and lifts VC with a mirrored current.
The sense device is half the width of the VALLEY device, so the clamp acts about 15 mV under VALLEY. With
RUN low, the PMOS mirror is switched off and a 5 uA sink pulls VC down onto the clamp.

VC is also held from above, so that a cycle-by-cycle current limit cannot wind it far above the ramp. An
NMOS pair with a 10 uA tail compares VC with TOP, which ramp_generator holds at the peak of the ramp. When
VC rises above TOP, the pair's current is mirrored into PCO, the gate of the output PMOS cascode, which has
its own 5 uA reference and 0.5 pF for this purpose. Beyond 5 uA the cascode turns off, and twice the clamp
current pulls VC down, so VC settles 3 to 7 mV above TOP (`ea_clamp_tb`, TOP at 1.75 V, 2026-12-25,
schematic). The diode side of the PMOS mirror keeps its bias, so the amplifier recovers as soon as VC
drops below TOP.

TOP comes from the ramp itself, so the clamp follows the ramp's amplitude, which rises by about 12% at the
fast corner with bcs passives and falls by about 10% at the slow corners. In ramp_generator an NMOS
follower (4 um by 0.45 um) from RAMP charges 1 pF at the end of each ramp, and a net 2 uA bleeds it. A
copy of the follower, a quarter of its width, carries 2 uA from that node through 86 kohm (rppd) up to
TOP, so TOP undoes the follower's gate-source drop and body effect and is lifted a little above the
peak: 54, 94, 76 and 19 mV above the peak of the same cycle at tt, ss_hot, ss_cold and ff_cold, and 20 to
88 mV at the crossings (`ramp_generator_tb`, 2026-12-25, schematic). With RUN low TOP rests about 0.33 V
above VALLEY (1.047 V at tt), above VC, which the lower clamp then holds under VALLEY. After RUN rises the
follower charges the node over the first few ramps: TOP reads 1.50 V at 24 ns and 1.71 V at 40 ns after RUN
at tt, within 0.1 V of its level about three cycles after RUN (`ramp_generator_tb` with added readings,
2026-12-25, schematic), while the soft start still holds VC low.

The 2.5 V state at 90 mA from 3.0 V needs a duty of about 0.90 (0.904 to 0.906 in `loop_gain` at every
corner), so VC must reach about 0.9 of the ramp's amplitude above its start. With TOP at the peak it does
at every corner and crossing: `loop_gain` at 3.0 V holds 2.5 V within 0.52% at 90 mA with phase margins
of 52.4 to 79.2 degrees, and `regulation_3v0` (whole circuit, 3.0 V) reads 2.5083 V at ff_cold with VC
1.047 V above VALLEY against TOP at 1.202 V (2026-12-25, schematic). The duty there is about 0.92 and
the off time about 1.2 ns, too short for the low side to turn on after its LX-qualified dead time, so the
low side's channel carries the coil current in reverse with its gate low and LX reaches -1.3 to -1.45 V
each cycle (the device-peak finding of the notes on the power stage blocks).

The row's worst corner is ss_hot (0.77%). Read cycle by cycle over its last 0.35 us (copy of
`regulation_3v0` at ss_hot with the 100 ps ceiling, 2026-12-25): the high side is on 14.8 ns of each
15.6 ns period, the low side's gate never rises, LX falls to -1.52 V, the coil current runs from 76 to
102 mA, and VC stays 0.844 V above VALLEY, under the ramp's peak (0.960 V) and TOP (1.058 V), so the loop
regulates off its clamp. The output is 2.518 V and still falls by about 0.2 mV a cycle toward 2.5 V from
the typed start, so the row's 0.3 us window reads the error a little high, not low.

## Compensation and divider

| element | value | sets |
|---|---|---|
| R1 | 40 kohm | input resistor, 15 uA at 1.2 V |
| R3, C3 | 7.76 kohm, 2.56 pF | zero near 1.3 MHz, pole near 8 MHz |
| R2, C1 | 21 kohm, 5.8 pF | zero near 1.3 MHz |
| C2 | 0.3 pF | pole near 25 MHz |
| R2 segment | 115.5 kohm | first zero near 0.2 MHz in the dcm setting |

The dcm switch shorts the R2 segment while DCM is low. Both of its ends sit at the FB voltage, so the
switch needs no bootstrap, and its gate charge (about 16 fC) steps VC by about 3 mV through C1. This is an
estimate; the step has not been simulated yet.

The divider legs are trimmed at tt with their ground switch in series. Each switch is under 0.1% of its
leg.

## Loop gain

`benches/loop_gain.sp` closes the loop around an averaged power stage. At 90 mA it uses the CCM stage
(four segments, 1.1 ohm) and the ccm setting. At 10 mA it uses the averaged DCM switch (one segment,
4.4 ohm) and the dcm setting. The PWM delay of half a period is a first-order Pade all-pass. The ramp
amplitude is the nominal 1.0 V, and VALLEY comes from ramp_generator.

The bench breaks the loop twice with a series voltage source, once at the amplifier's FB gate and once at
the VOUT sense pin. The break at the gate also opens the local loop through C2, which crosses over near
11 to 17 MHz and hides the converter's own crossover. The break at the sense pin shows the converter
crossover (about 2.3 MHz in CCM). `phase_margin_deg` is the worse of the two. When the phase never reaches -180
degrees, the gain margin is the attenuation at 500 MHz, a lower bound.

Results at tt (27 C, 3.3 V) from `signoff sim build/dev/loop.toml loop_gain --corner tt`:

| VOUT | load | setting | phase margin | crossover | VOUT error |
|---|---|---|---|---|---|
| 1.2 V | 10 mA | dcm | 87.5 deg | 0.67 MHz | 0.085% |
| 1.8 V | 10 mA | dcm | 80.1 deg | 0.48 MHz | 0.023% |
| 2.5 V | 10 mA | dcm | 68.9 deg | 0.30 MHz | -0.040% |
| 1.2 V | 90 mA | ccm | 67.9 deg | 2.32 MHz | 0.009% |
| 1.8 V | 90 mA | ccm | 73.8 deg | 2.27 MHz | 0.004% |
| 2.5 V | 90 mA | ccm | 75.4 deg | 2.20 MHz | -0.047% |

The gain margin is 11.3 dB in every case, set by the local loop at the FB break.
The loaded gain gm (R1 parallel R3) is 10.3 at tt. The worst phase margin is 71.0 degrees at ss_hot
(1.2 V, 90 mA) and 61.6 degrees at ff_cold (1.2 V, 90 mA), with gain margins of 11.8 dB and 10.7 dB.

## Block figures

| block | figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| error_amp | DC gain | 80.9 dB | 79.1 dB | 81.2 dB |
| error_amp | gm | 1.55 mS | 1.36 mS | 1.74 mS |
| error_amp | clamp, VC under VALLEY | 13 mV | 16 mV | 12 mV |
| error_amp | upper clamp, VC over TOP (TOP at 1.75 V) | 5.1 mV | 2.8 mV | 7.1 mV |
| ramp_generator | TOP over the ramp peak | 54 mV | 94 mV | 19 mV |
| error_amp | VC with RUN low, above VALLEY | 28 mV | 32 mV | 25 mV |
| error_amp | unity gain into 1 pF | 62 MHz | 57 MHz | 66 MHz |
| loop | loaded gain | 10.3 | 12.1 | 8.6 |
| soft_start | 0 to 1.2 V after RUN | 3.37 us | 3.71 us | 3.02 us |
| soft_start | SS 5.9 us after RUN | 2.10 V | 1.90 V | 2.34 V |
| bias | sink at 0.5 V | 9.90 uA | 9.91 uA | 9.90 uA |
| bias | total with reference | 70.8 uA | 70.7 uA | 71.0 uA |

The upper clamp rows come from `ea_clamp_tb` and `ramp_generator_tb` (2026-12-25, schematic), where they
read 5.8 mV and 76 mV at ss_cold. The error amplifier draws about 330 uA with its share of the testbench
bias, above the 250 uA budget. The upper clamp adds about 19 uA of it, now that its level comes from TOP (error_amp_tb at tt, 2026-12-25,
six amplifiers: 1991 uA against 1877 uA without the clamp); TOP adds about 6 uA to ramp_generator.

With TOP from ramp_generator, on 2026-12-25 with the schematic, `error_amp_tb` (TOP at 1.75 V) gives a
gain of 81.0 dB, a gm of 1.55 mS and a unity-gain frequency of 65.0 MHz at tt, and its upper swing ends at
the clamp (1.755 V at tt, 1.757 V at ff_cold); its operating point now converges at ss_cold as well
(81.4 dB). The lower clamp loop keeps a phase margin of 50.2, 51.1, 52.3 and 49.5 degrees at tt, ss_hot,
ss_cold and ff_cold (`ea_clamp_loop`). `loop_gain`, with the ramp's amplitude and TOP read at the corner,
gives a worst phase margin of 68.0 degrees at tt, 62.1 degrees at ss_hot, 68.0 degrees at ss_cold and
58.8 degrees at ff_cold (1.2, 1.8 and 2.5 V at 10 and 90 mA), and 52.4 degrees from a 3.0 V supply
(ff_cold, 2.5 V, 10 mA).

## Design notes

- **Error amplifier gain near the clamp.** The first clamp pair (10 um and 20 um wide, 1 um long) ran in
  moderate inversion, so at 155 mV above VALLEY it still carried about 1 uA and its pull-up loaded VC.
  The amplifier gain fell to 34 dB in the 10 mA DCM state, where VC sits close to VALLEY. The pair was
  widened four times to run in weak inversion, which releases VC within about 100 mV.
- **VC with RUN low.** Switching off the PMOS mirror alone left VC floating when FB was under the
  reference, and VC rose to AVDD. A 5 uA sink, enabled by the inverted RUN, now pulls VC down, and the
  clamp pull-up holds it at VALLEY.
- **Loop break at FB.** A break at the amplifier gate opens the local loop through C2 as well, and its
  crossover above 10 MHz was first read as the converter crossover. The loop-gain bench therefore breaks
  the loop at the sense pin as well and reports the worse margin.
- **Behavioural sources in the bench.** Parameter substitutions in braces inside a B-source expression
  made the averaged switch deliver a constant current, and VOUT settled at 13 V. Write the parameter
  names bare inside B-source expressions. A linear E source takes one control pair only, so the Pade
  all-pass output is a B source.
- **Operating point of the clamp testbench.** With the upper clamp in place, the operating point of
  `ea_clamp_tb` failed at ss_cold and fell back to a transient one, which left the amplifiers with a
  forced VALLEY at 0.52 V and 0.57 V above it instead of on the lower clamp. The testbench now sets
  rshunt to 1 Gohm as the top level does, and the operating point converges at every corner.
- **Upper clamp under the ramp peak at the fast corner.** The first upper clamp sat 10 uA times
  100 kohm (rppd) above a copy of the valley replica, about 1.0 V. rppd falls at the bcs corner while the
  bcs cap_cmim makes the ramp taller, so at ff_cold the clamp was 0.94 V above VALLEY against a ramp of
  1.17 V, and the duty stopped near 0.80. From a 3.0 V supply the 2.5 V state at 90 mA needs about 0.90:
  the whole circuit read 2.2004 V at ff_cold from 3.0 V (`regulation_3v0`, 2026-12-25), and `loop_gain`
  at 3.0 V, with the ramp's measured amplitude, 2.158 V and no crossover. The level had been set against
  2.5 V from 3.6 V only, and the loop-gain bench used the nominal 1.0 V ramp, so neither showed it. Fix:
  TOP, the ramp's own peak held by a follower, replaces the resistor level (first attempt); `loop_gain`
  now reads the ramp's amplitude, start and TOP from a transient of ramp_generator at the corner.
- **Operating point with RUN high and the clock held.** With RUN high at the operating point and CLK low,
  RAMP and TOP sit near AVDD, and `modulator_tb` found no operating point at ss_cold after TOP was added.
  The testbench now raises RUN at 10 ns, as the circuit does after reset; the whole-circuit benches start
  with RUN low at the operating point, since the output bridges report every logic output low there.
- **Loaded gain at ff_cold.** rsil is 0.66 times nominal at ff_cold, so R1 parallel R3 drops and the
  loaded gain is 8.6, under the target of 10. More tail current or a larger R3 with a smaller C3 would
  restore it, at the cost of supply current or of the pole near 8 MHz. The phase margin holds at
  61.6 degrees there all the same.

## Output noise in loop_gain

loop_gain also runs `.noise` at VOUT with the loop closed, for the datasheet's noise estimate. Three things
stopped it at first. ngspice has no noise analysis under KLU, which the configuration sets for every run, so
the deck switches to the sparse solver (`option sparse`) before it. The deck's `save` list kept the noise
vectors from being stored, so `delete all` clears it first. And the noise input source needs an AC value,
so VREF carries `ac 0`. The bench's 1 kohm reference filter is marked `noisy=0`, because it is the bench's
and not the macro's. The spot density is read at the sweep's 1 MHz point by index, since `meas` does not
take a noise analysis.
