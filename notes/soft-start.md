# Soft start

The soft start charges a 5 pF MIM capacitor (SS) that the error amplifier takes as its reference while SS is
below VREF. The first circuit charged it with a constant 2 uA, 0.4 V/us, and the converter start from reset
at 1.2 V and 20 mA overshot to 1.31 V (9%) at tt, then took until 2.8 us to settle within 2%. The start run
needed 4 us of simulated time, the longest run of the configuration.

## Degenerated steering pair

SS is charged by 0.3 uA throughout (MP1) and by 3 uA more through a PMOS pair (MPA, MPB) that compares SS
with VREF. MPA, the SS side, is an eighth of MPB and has about 55 kohm of rppd (RSA) in its source, so the
pair steers the 3 uA away from SS over about 0.4 V of SS rather than 0.15 V: SS rises at about 0.55 V/us
near AGND, slows steadily from about 0.2 V, passes VREF at 0.083 to 0.102 V/us and goes on at 0.06 to
0.07 V/us, reaching VREF 1.71 to 2.35 us after RUN over the four corners (soft_start_tb, schematic,
2026-12-25). SS and VREF share the amplifier's reference side, so the reference lands on VREF over the
100 mV or so that SS rises past it, about 1 us, and the coil current falls with it.

soft_start_tb (block testbench, RUN at 1 us) prints the time to VREF and the slope there.

## Failures on the way

### Two-rate ramp (3 uA through an undegenerated 1:8 pair, 0.5 uA after)

Equal fast current with a 2:1 ratio between the two rates (first try, 3 uA and 0.5 uA, pair 1:4). The
whole-circuit start at tt (copy of the converter's start deck, 2026-12-23) still overshot to 1.268 V (5.7%,
period means), and at ff_cold the run stopped at 0.40 us with a time step too small at the supply trace
node xb.sup_l, after the coil current reached 288 mA in the first cycles. Cause at tt: the pair's transition
is about 150 mV wide, so SS still rose at 0.22 V/us when it passed VREF and the output capacitor took about
45 mA. With four segments enabled and the ccm setting, the stage ran in DCM (the coil current ended each
cycle near -24 mA) and the type-III integrator unwound VC at only about 0.3 V/us, set by the output error
over R1 C1, so the coil kept delivering about 36 mA into a 20 mA load for 0.6 us after the output reached
1.2 V. The DCM plant with the ccm setting is the slow loop of the plan review's R1 and R16: the width logic
did not narrow because the DCM flag with four segments needs the ZCD trip 2.9 ns before the clock edge.
Cause at ff_cold: the fast ramp is 0.7 V/us there and the first cycles after reset release surge before
the loop takes hold; the first circuit's ramp also reached 170 mA in the same cycles (same deck, same
corner). Fix: the wider 1:8 pair and the current limit that ends each HS pulse near 300 mA.

## Slower approach to VREF (third attempt, not kept)

The output overshoots because the soft start still rises at 0.145 V/us as it passes VREF (soft_start_tb
at tt, new figure vref_slope_v_per_us), so the output capacitor takes about 26 mA above the load when
the reference stops. With MP1 at 1 um by 6 um (0.33 uA) and MPB at 160 um (pair 1:16), SS passes VREF at
0.079 to 0.097 V/us and reaches it 1.54 to 2.15 us after RUN over the four corners (soft_start_tb,
2026-12-24). A copy of the converter's start deck with SS, VC, the coil current and the enables saved
(scratch configuration, schematic blocks and extracted segments, 2026-12-24) then gave:

| figure (period means) | tt | ss_hot |
|---|---|---|
| overshoot over 1.2 V | 0.62% (4.36% before) | 1.07% (5.27% before) |
| lowest output after the width narrows | 1.170 V | 1.166 V |
| last period outside 2% of 1.2 V | 2.37 us | still outside when the run ends at 3.0 us (1.167 V) |

The overshoot row would be met, but at ss_hot the start-up row would no longer be decided in the 3 us of
the start run. Cause: about 0.1 us after the hand-over the logic narrows from four segments to one and
the compensation changes to its dcm setting. VC falls by 85 mV at ss_hot and 109 mV at tt in that step
(the setting change of the width sweeps, limit 20 mV), the stage skips cycles, and the dcm loop then
lifts VC by only about 0.2 V/us. With the faster soft start the same dip cancels the overshoot. The
change is not kept; the remaining cause is the VC step at the setting change and the slow recovery
in DCM, which the width logic and the compensation must mend together.

## Start into no load (the two-rate ramp)

A start from reset into no load (1.2 uA, tt, 3.6 V; start_no_load, and a 5.0 us copy of it with SS, VC,
FB, the enables and the coil current saved, signoff sim of 2026-12-25) peaked at 1.2894 V, 7.4% over 1.2 V,
1.5 us after the release and still read 1.2864 V at 5 us. Read by period: SS rose at 0.66 V/us, the output
at up to 1.8 V/us with four segments in CCM and the coil at 100 to 250 mA; from SS = 0.47 V the pair cut
the charge to 0.15 V/us within about 0.5 us, but the output kept rising, 70 to 120 mV ahead of twice FB,
while VC came down from 0.33 V above VALLEY at about 0.38 V/us. At 1.57 us the logic narrowed to one
segment, VC sat on its lower clamp, no cycle had a pulse after 1.66 us, and the dividers alone discharged
100 nF at 0.7 mV/us.

Cause: in DCM the coil current goes as the square of the on time, so cutting the charge current to zero
takes VC from its CCM level (about 0.33 V above VALLEY at 1.2 V) down to the valley. The type-III
integrator moves VC only as fast as the output error over R1 C1 allows, and the current that it draws
through R1 shows as an output lead of R1 (C1 + C2) times the rate of VC, 0.244 us times 0.5 V/us or about
120 mV. The output gets that lead on top of the reference; at no load nothing takes it back.

Fix: the degenerated pair above. SS now decelerates from about 0.2 V on and crosses VREF at about
0.09 V/us, so VC comes down while the reference is still well below its end. start_no_load at tt
(schematic blocks, extracted segments, 2026-12-25) reads 1.453 us to within 2%, a peak period mean of
1.2175 V (1.46%) and 1.2165 V at the end of the 3.0 us run, with no pulse after about 1.8 us; the output
then falls at about 0.9 mV/us, so it stays in the band. The converter's start at 20 mA (copies of its deck,
signoff sim of 2026-12-25) overshoots by 0.58, 0.95, 0.87 and 0.57% at tt, ss_hot, ss_cold and ff_cold
(startup_overshoot, 3%, was 3.89 to 5.35%) and is within 2% after 2.59, 2.05, 1.80 and 2.28 us. After the
hand-over at 20 mA the logic narrows to one segment with the dcm setting, VC steps down by about 0.12 V
(the open setting_vc_step finding), and the output sags to 1.172 V at tt before it returns; the mean over
the last 0.3 us of the run is 1.1814 to 1.1927 V, 0.6 to 1.55% low, because SS
is only about 65 mV over VREF at 3 us, where the shared reference side still holds the reference under VREF.

Waveforms of the start at 20 mA at ss_hot and ss_cold, the worst corners of startup_overshoot and of
the 1.2 V level (copies of the start deck with the gates of segment 0, LX, PVIN and the coil current saved,
signoff sim of 2026-12-25), read cycle by cycle: the power gates never overlap; the coil peaks at 189 and
212 mA in the first cycles, with one segment, and at about 170 mA with four; once narrowed to one segment
the stage runs in DCM with the low side cut at -15 to -25 mA (the open zcd_residual finding at the slow
corners); LX falls to about -2.0 V at the high-side turn-offs and stays under -0.5 V for 250 to 300 ns
of the 3 us (the open device-peak finding).

Attempts (tt, whole circuit, start into no load, 2.5 to 3.2 us copies of start_no_load):

| attempt | soft start | peak period mean | kept |
|---|---|---|---|
| 1 | pair of equal devices, about 60 kohm in each source, 0.5 uA keeper | 1.2827 V (6.9%) | no: the steering spans about 0.36 V but is centred on VREF, so SS passed VREF at 0.35 V/us |
| 1 | the 1:8 pair, about 60 kohm in each source, 0.5 uA keeper | 1.2426 V (3.6%) | no: SS passed VREF at 0.25 V/us |
| 1 | equal devices, about 120 kohm in each source, 0.5 uA keeper | 1.2674 V (5.6%) | no |
| 2 | 1:8 pair, 55 kohm in the SS side alone, 0.3 uA keeper | 1.2175 V (1.46%) | yes |
| 2 | 1:8 pair, 86 kohm in the SS side alone, 0.4 uA keeper | 1.2196 V (1.63%) | no, a little higher and slower |
| 3 | attempt 2 with width_select holding its width until the 192 start-up cycles have passed | 1.2199 V (1.66%); at 20 mA the output still sagged to 1.1774 V with four segments and the ccm setting, since the ccm setting recovers DCM slowly | no |

The model's soft start follows the new ramp (dSS/dt = 0.06 V/us + min(0.49 V/us, (0.62 V - SS)/0.86 us),
fitted to soft_start_tb at tt) and takes the reference as the smooth lower of SS and VREF over 50 mV, read
from FB against SS in the whole-circuit start. With the hard lower of the two the model overshot at no
load by 3% on the two-rate ramp and by 4% on the new one, against 7.4% and 1.46% on transistors; with the
smooth hand-over it settles from below at no load and sags to 1.165 V after the narrowing at 20 mA, as
the transistors do.

## Start into no load at the slow corners

With the degenerated pair, start_no_load at tt from 3.6 V settled, but from the 3.0 V supply of the slow
corners it did not: at ss_cold (signoff sim of start_no_load, schematic blocks and extracted segments,
2026-12-25) the output peaked 2.911% over 1.2 V and read 1.2339 V at the end of the 3.0 us run. A copy of
the deck with SS, VC, FB, VALLEY, the enables and the coil current saved (scratch configuration, same
day) read, in period means:

| time after start | output | coil | SS | VC over VALLEY | width, setting |
|---|---|---|---|---|---|
| 1.19 us | 1.0042 V | 48 mA | 0.4750 V | 0.337 V | four, ccm |
| 1.57 us | 1.1577 V | 40 mA | 0.5445 V | 0.254 V | four, ccm |
| 1.69 us | 1.1934 V | 23 mA | 0.5615 V | 0.209 V | four, ccm |
| 1.94 us | 1.2348 V | 0.4 mA | 0.5897 V | 0.007 V | one, dcm (from 1.83 us) |
| 2.94 us | 1.2340 V | 0 | 0.6666 V | -0.080 V (clamp) | one, dcm |

Cause. Up to about 48 mA the coil runs in CCM (100 nH ripple at 3.0 V), and VC sits at the CCM level,
about D = VOUT/VIN of the 1 V ramp. Below that the stage is in DCM, where the current goes as the square
of the on time, so as the soft start slows VC must come down by about 0.34 V to the skip level. The
type-III network lets VC move only when the output leads twice FB by R1 (C1 + C2) dVC/dt: at 1.9 us VC
fell at 0.5 V/us and the sense node read 1.2234 V against 2 x 0.5517 V, a lead of 120 mV. With four
segments and the ccm setting (mid-band gain R2/R1 = 0.5), the loop on the DCM plant is underdamped
(damping near 0.16 at 20 mA by the averaged slopes); the dcm setting's 3.4 would damp it near 1. The
logic kept the ccm setting until 1.83 us, because a DCM flag with four segments needs the ZCD trip 2.9 ns
before the clock edge and then a full window of 16 flagged cycles; by then the output had run 35 mV past
1.2 V, and at no load only the feedback divider takes the charge back, about 0.9 mV/us. At 3.6 V the VC
drop is smaller (the DCM current per unit of duty squared is 1.6 times larger), which is why tt passed.

Attempts (ss_cold, 3.0 V, copies of start_no_load with the nodes above saved, 3.0 us):

| attempt | change | peak period mean | kept |
|---|---|---|---|
| 1 | width_select narrows after 8 DCM cycles while its start-up count runs | 1.2181 V (1.51%), 1.2170 V at 3.0 us | no: within 2% by 7 mV |
| 2 | after 4 DCM cycles while the start-up count runs | 1.2060 V (0.50%) at 1.78 us | yes |

In attempt 2 the stage narrows at 1.72 us. The change to the dcm setting steps VC down by the current of
the R2-C1 branch times the added 115.5 kohm, in the direction VC is already moving, so the last pulse
comes at 1.78 us with the sense node at about 1.19 V and the reference still rising under it. No pulse
follows until 2.6 us, when VC has climbed back over VALLEY; the output then holds 1.205 V. Read cycle by
cycle around the narrowing (same copy, LX, HS_ON and the coil current): with four segments the coil peaks
near 77 mA and ends each cycle at -11 to -12 mA, and LX falls to -1.3 V at each high-side turn-off (the
open device-peak finding); in the four cycles after the narrowing the high-side pulse shortens from 4.1 to
1.4 ns, the coil ends its cycles at -14 to -28 mA with one segment (the open zcd_residual finding), and
after the last pulse it rings down from 8 mA within about 0.1 us, LX settling toward the output. From the same
copies at the other corners: tt from 3.6 V peaks at 1.1991 V, ss_hot from 3.0 V at 1.1986 V, ff_cold from
3.6 V ends the run at 1.2057 V.

At 20 mA (copies of the converter's start deck) the early narrowing moves the sag that follows it
earlier. At ss_cold the output sags to 1.1795 V (1.1802 V with the 16-cycle window) and reads 1.1839 V
over 2.7 to 3.0 us; at ff_cold it never overshoots and is within 2% after 2.05 us. At ss_hot the stage
narrows at 2.37 us, about 0.15 us sooner, and the sag reaches 1.1683 V at 3.03 us, past the end of the
3.0 us start run, where the 16-cycle window had put the same sag (1.1693 V at 3.25 us in a 4.0 us copy).
The converter's start run is therefore 4.0 us long: in 4.0 us copies at ss_hot the output is within 2%
from 3.39 us after the release and reads 1.1855 V over 3.7 to 4.0 us (3.59 us and 1.1807 V with the
16-cycle window).

A 5.0 us copy of start_no_load at ss_hot from 3.0 V with the start-up window (scratch configuration,
2026-12-25) stays within 2% throughout: after the last pulse at about 1.9 us the output holds 1.197 V,
then, once pulses resume near 2.4 us, falls to 1.1914 V at 3.3 us, because each short pulse ends with
the low side conducting past zero (the late turn-off of the open zcd_residual finding) and the coil
current averages -0.5 mA. VC climbs until the pulses deliver charge, and the output rises again to
1.2077 V at 4.9 us, slowly, as the integrator moves VC by about 0.01 V/us at that error.

In the clean-clone CI run of 2026-12-26 (commit "pending: startup_no_load_3v0 is expected met with the
start-up window of width_select") the start into no load is within 2% after 1.453 us at tt and 1.281 us at
ff_cold from 3.6 V, and after 1.734 us at ss_hot and 1.562 us at ss_cold from 3.0 V, peaking at 0.59% over
1.2 V at ff_cold and 0.50% at ss_cold. The converter's start at 20 mA is within 2% after 2.391, 3.391,
1.797 and 2.047 us at tt, ss_hot, ss_cold and ff_cold, overshoots by 0.30, 0.61, 0.28 and 0.44%, and reads
1.2026, 1.1858, 1.2015 and 1.2049 V over 3.7 to 4.0 us.

The 4.0 us run does not show where the start settles. Its period means (from start.dat of the same CI run,
taken with a one-line awk script, not a project measurement) still rise at every corner when it ends: from
1.1888 V at 22.0 mV/us at ss_hot, 1.2036 V at 7.4 mV/us at tt, 1.2036 V at 15.4 mV/us at ss_cold and
1.2053 V at 2.9 mV/us at ff_cold (last period against the one 19 periods before, 3.70 to 4.00 us). The
start-up time, the overshoot and the 1.2 V output error therefore hold over this run alone, as the README
and the datasheet say.

The model takes width_select as it is, so its starts follow. In `make model-curves` on the model bench's
parameters of the CI run named above, against the same records with the 16-cycle window (2026-12-26),
the model's start at 1.2 V and 20 mA peaks at 1.2016 V at ss_hot and 1.2005 V at ss_cold, against
1.2122 and 1.2020 V, and ends at the same 1.2004 and 1.2005 V; at 2.5 V and at tt and ff_cold its starts
move by less than 1 mV.

Waveforms of the 20 mA start at ss_hot (the 4.0 us copy, LX, HS_ON and the coil current saved), read
cycle by cycle: in the cycles after the narrowing at 2.33 us the high-side pulse shortens from 4.8 to 3.0 ns
as VC steps down, and with one segment each cycle ends with the coil at -24 to -30 mA before the low side
opens (the open zcd_residual finding), after which LX rings up to 3.7 to 3.8 V, within the low side's
bound of the supply plus 1.0 V. At the bottom of the sag (3.03 us) the coil peaks near 71 mA and ends at
-24 mA each cycle; the charge lost to that reverse current each cycle is part of why one segment needs VC
about 0.25 V over VALLEY at 20 mA. The start into no load at ff_cold, its highest corner, narrows at 1.39
us, has its last pulse of the start at 1.44 us with the coil at 29 mA, and ends the run in bursts of 0.85 ns
pulses near 29 mA with LX at -0.8 V for each turn-off (the open device-peak finding).
