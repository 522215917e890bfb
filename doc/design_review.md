# Design review findings

The plan of morbuck was reviewed before any circuit was designed. Each finding below is listed with its failing
case, its severity, the fix that the design carries and the run or test that covers it. Figures of those runs are
in the README, each with the run that made it.

| finding | failing case | severity | fix | covered by |
|---|---|---|---|---|
| R1 phase margin in DCM | 1.2 V at 10 mA in DCM has a single plant pole near 34 kHz, and zeros placed for the CCM LC pole leave 19 to 41 degrees | serious | compensation has a dcm setting (a switched series segment of R2) that width_select selects with dcm_mode | loop_gain at 10 mA in the dcm setting and 90 mA in the ccm setting, in each state (`signoff run`, row phase_margin); width_sweep prints the VC step at each setting change (own row setting_vc_step, at most 20 mV); converter and load_step print the lowest VC |
| R2 type-III impedance too low | with R1 near 4 kohm a 250 uA folded cascode has a loaded gain near 1 | serious | R1 is 40 kohm of rsil, comparator and level detector inputs counted in the load | loop_gain prints loaded_gain, the low-frequency gain of error_amp with compensation |
| R3 input ringing on PVIN | 100 pF behind 2 nH rings PVIN by 0.6 to 0.7 V | serious | input_decap of 1 nF with a damped part, two bonds each on PVIN and PGND | every whole-circuit testbench prints pvin_ring_v and the peak VGS and VDS of the power devices; read at every corner in the CI run of 2026-12-23 (README): at ff_cold the change to 2.5 V rings PVIN by 0.73 V, so the finding stands open there (signoff/pending, device_peaks) |
| R4 dead-time current in the substrate | LS body diode current returning through AGND moves the ZCD and VREF references | serious | LS body and the p+ ring on PGND, n-well ring on PVIN, AGND for the control blocks alone | power_segment schematic (LS body on PGND); board fixture with bond wires on AGND, AVDD and DVDD; zcd_trim shares the ground impedances |
| R5 state change through off | a skewed 10 to 01 change passes 00, which was off, and restarts the soft start | serious | no S code is off (00 and 10 are 1.2 V), off is RST_N alone, a new S is taken on two agreeing synchronised samples | state_change with the pins skewed 3 ns in both orders; the width_select testbench cases with skewed pins |
| R6 windup on a downward change | at 60 mA in DCM only the load discharges 100 nF, VC winds below the ramp | serious | 64 cycles of forced CCM with four segments after a state change, EA output clamped about 100 mV below the ramp valley | state_change prints settling time, peak reverse coil current and lowest VC for both changes; at ff_cold, and at tt since pin_damping, both runs stop with a time step too small at the low side's turn-off with reverse coil current, under the tolerances of the other testbenches, so the row stands open in signoff/pending |
| ea_high domain | ea_high crosses from AVDD to DVDD | minor | level_down on ea_high | converter bench |
| ramp valley | zero duty must be reachable | minor | valley 0.5 V above the lowest EA output | ramp_generator testbench |
| 2.5 V reverse current | steepest slope after the ZCD trips | minor | ZCD threshold tracks VOUT and the active width | zcd_comparator testbench (2.5 V is not a specification case of zcd_trim) |
| width hysteresis | width must rise fast on a load step | minor | two count thresholds, four segments after four CCM cycles | width_select testbench, load_step |
| ZCD latch near the clock edge | at 80 mA the comparator may decide near the edge | minor | ZCD latch listens only while the LS command is on | power stage testbench |
| DCM flag definition | a skipped cycle must count as DCM | minor | DCM flag set by the ZCD latch or by a cycle with no HS pulse | power stage testbench, pulse_skip_tb |
| reset release | reset must assert at once and release on a clock | minor | asynchronous assert, two-flop release | width_select testbench |
| dead time | 1.0 ns of dead time costs about 3 mW at light load | minor | dead time budget 0.2 to 0.6 ns | power stage testbench |
| gate charge | 14 mW of gate drive at full width | minor | counted in the loss table | power stage testbench |
| divider leg switch | switch resistance in the ratio | minor | switch at the ground end, under 0.1% of its leg | loop block testbench |
| 96% duty at 2.5 V | 3.0 V and ss need a long HS pulse | minor | off pulse at most 0.6 ns or skipped | power stage testbench; converter at 2.5 V |
| CPU time | whole-circuit transients must fit CI | minor | 150 simulated microseconds across corners in all | notes on simulation cost |

## Second review of the plan

Three further cases were raised by reading the plan. Each is listed with what the design does about it.

| case | failing case | severity | fix | covered by |
|---|---|---|---|---|
| light-load pulse skipping | with VC clamped at the ramp valley, comparator offset and the leading-edge blanking still give the high side a short pulse every cycle, which delivers more than a load under 2 mA takes, so VOUT rises at 1.2 V and 3.6 V with no load | serious | the error_amp clamp holds VC about 100 mV below VALLEY, and gate_timing sets the PWM latch only once OFF has fallen within 3.1 ns of the clock edge, so a cycle that starts with the ramp above VC gets no high-side pulse and counts as a DCM cycle | pulse_skip_tb and ea_clamp_tb (block testbenches at tt); whole-circuit run no_load at 1.2 V, 3.6 V supply and 1.2 uA (own row no_load_vout, at most 1.224 V) |
| restart with a charged output | reset while the output is charged, then release at S = 01: a state change out of reset would force CCM with SS near zero, and the low side would drain the output through the coil | serious | the first agreeing S samples after reset set the state without a change event, and a change within 192 cycles (3 us) of the first state only moves the divider leg, so forced CCM never runs during soft start | width_select testbench cases "restart at 2.5 V without forced CCM" and "change during soft start without forced CCM"; whole-circuit run restart (S = 01, output charged, 0.5 us reset pulse, own row restart_droop, at least 1.764 V) |
| width hysteresis near the DCM boundary | at 2.5 V, 3.3 V and about 36 mA four segments flag DCM and two do not, so the width toggles at 1 to 3 MHz and the compensation setting with it | serious | DCM_FLAG needs a ZCD trip at least 2.9 ns before the clock edge while four segments are on (WIDE, the level-shifted en3) and 1.2 ns otherwise, so the load that narrows the stage lies below the load that widens it again | dcm_idle_tb (block testbench at tt); whole-circuit run width_sweep at 2.5 V, load from 40 to 22 mA and back (own row width_changes, at most 2); the sweeps at 1.8 and 1.2 V are not built yet and stand in the pending list |

## Changes after the reviews

| change | failing case | severity | fix | covered by |
|---|---|---|---|---|
| control pin damping (new leaf cell pin_damping) | AVDD, DVDD, AGND and the VOUT sense pin each behind a 1 nH bond wire with only device capacitance on the chip: loops with a Q over 50 near 1 to several GHz, struck at every edge, so the control supplies and the feedback input ring and the whole-circuit run follows the ringing with picosecond steps | serious | 200 pF and 100 pF MIM behind 3 ohm from AVDD and DVDD to AGND, 100 pF behind 3 ohm from AGND to PGND (no DC path), 100 ohm in series with the sense pin with R1 and R3 shortened by as much | pin_damping_tb (peak loop impedance with and without the cell); every whole-circuit testbench, which now carries it |
| R8 device peaks beyond the supply | eff_1v8_80ma at tt: LX falls to -1.7 V at each high-side turn-off, 5.0 V on the high side's VDS | serious | low-side last stage of 40/80 um holds the low-side gate within 0.3 V of PGND; still open, since LX sits near -1.2 V until the low-side gate rises | rows device_peaks_* (device_margin_v of every whole-circuit testbench, at least 0); power_stage_tb at tt and ff_cold |
| R13 dead time under mismatch | no run showed the dead time at the power gates over corners and samples | serious | none needed so far | row dead_time (power_stage testbench, 10 samples at every corner, at least 0.1 ns) |
