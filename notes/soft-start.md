# Soft start

The soft start charges a 5 pF MIM capacitor (SS) that the error amplifier takes as its reference while SS is
below VREF. The first circuit charged it with a constant 2 uA, 0.4 V/us, and the converter start from reset
at 1.2 V and 20 mA overshot to 1.31 V (9%) at tt, then took until 2.8 us to settle within 2%. The start run
needed 4 us of simulated time, the longest run of the configuration.

## Two-rate ramp

SS is now charged by 0.5 uA throughout and by 3 uA more through a PMOS pair (MPA, MPB) that compares SS with
VREF. While SS is well below VREF the 3 uA flows into SS, and as SS nears VREF the pair steers it to AGND, so
SS passes VREF at about a fifth of its early rate. The pair is sized 1:8 so that the fast part ends below
VREF. The slow 0.5 uA carries SS more than 100 mV past VREF within the 3 us start run, because an SS only
tens of millivolts above VREF still takes part of the amplifier's reference pair and pulls the output low.

soft_start_tb (block testbench, RUN at 1 us) prints the time to VREF and the slow slope.

## Failures on the way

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
