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
NMOS pair with a 10 uA tail compares VC with VH, which sits 10 uA times 100 kohm (rppd) above VD, the drain
of a copy of the ramp generator's valley replica at its own current density. VH therefore follows VALLEY
plus about 1.0 V. When VC rises above VH, the pair's current is mirrored into PCO, the gate of the output
PMOS cascode, which has its own 5 uA reference and 0.5 pF for this purpose. Beyond 5 uA the cascode turns
off, and twice the clamp current pulls VC down, so VC settles a few millivolts above VH. The diode side of
the PMOS mirror keeps its bias, so the amplifier recovers as soon as VC drops below VH.
With FB stepped 100 mV under VREF and VC loaded by the compensation network, VC settles at 1.920 V against
a VH of 1.914 V at ss_cold within about 100 ns, without ringing, and leaves the clamp when FB returns (a
transient copy of `ea_clamp_tb`, 2026-12-23, schematic).

The level is a compromise between the corners, because rppd and the ramp capacitor both rise at the slow
corners while the ramp amplitude falls. At ff_cold the clamp must stay above the VC that 2.5 V at 90 mA
needs (about 0.87 V above VALLEY at 3.6 V), and 1.0 V nominal leaves about 0.07 V there. At ss_hot and
ss_cold the clamp is then 0.13 to 0.21 V above the ramp peak.

A variant with 82 kohm in RH and 0.9 Mohm (rhigh) from AVDD into VH raised the clamp with AVDD and put it
at the ramp peak at ss_cold (984, 1038, 1001 and 947 mV above VALLEY at tt, ss_hot, ss_cold and ff_cold in
`ea_clamp_tb`, 2026-12-23). It did not change the overshoot of the whole circuit at ss_cold, and its
whole-circuit run at ff_cold stopped with a time step too small at 0.38 us, so it was not kept (notes on
the current limit).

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
| error_amp | upper clamp, VC over VALLEY | 1034 mV | 1135 mV | 938 mV |
| error_amp | VC with RUN low, above VALLEY | 28 mV | 32 mV | 25 mV |
| error_amp | unity gain into 1 pF | 62 MHz | 57 MHz | 66 MHz |
| loop | loaded gain | 10.3 | 12.1 | 8.6 |
| soft_start | 0 to 1.2 V after RUN | 3.37 us | 3.71 us | 3.02 us |
| soft_start | SS 5.9 us after RUN | 2.10 V | 1.90 V | 2.34 V |
| bias | sink at 0.5 V | 9.90 uA | 9.91 uA | 9.90 uA |
| bias | total with reference | 70.8 uA | 70.7 uA | 71.0 uA |

The upper clamp row comes from `ea_clamp_tb` (2026-12-23, schematic), where it reads 1118 mV at ss_cold.
The error amplifier draws about 330 uA with its share of the testbench bias, above the 250 uA budget. The
upper clamp adds about 29 uA of it (error_amp_tb at tt, 2026-12-23, six amplifiers: 2052 uA against
1877 uA without the clamp).

After the upper clamp was added, on 2026-12-23 with the schematic, `error_amp_tb` gives the same gain
(81.0 dB), gm (1.55 mS) and unity-gain frequency (62.9 MHz) at tt as before, and its upper swing now ends
at the clamp (1.747 V at tt, 1.892 V at ss_hot, 1.598 V at ff_cold). At ss_cold its operating point
fails and the AC figures are not found, with or without the clamp. The lower clamp loop keeps a phase
margin of 50.2 degrees at tt and 51.1 degrees at ss_hot (`ea_clamp_loop`), and `loop_gain` gives a worst
phase margin of 68.1 degrees at tt, 71.2 degrees at ss_hot and 61.7 degrees at ff_cold.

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
