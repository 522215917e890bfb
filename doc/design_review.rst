Design review findings
======================

The plan of morbuck was reviewed before any circuit was designed, and the first whole circuit was
reviewed again by reading its netlists, testbenches and logs. Each finding below is listed with its
failing case, its severity, the fix that the design carries and the run or test that covers it.
Figures of those runs are in the README, each with the run that made it. A finding whose fix is not
yet shown by its run stands in ``signoff/pending`` with its reason.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 phase margin in DCM
     - 1.2 V at 10 mA in DCM has a single plant pole near 34 kHz, and zeros placed for the CCM LC
       pole leave 19 to 41 degrees
     - serious
     - compensation has a dcm setting (a switched series segment of R2) that width_select selects
       with dcm_mode
     - loop_gain at 10 mA in the dcm setting and 90 mA in the ccm setting, in each state and at
       every corner (row phase_margin); width_sweep prints the VC step at each setting change (own
       row setting_vc_step)
   * - R2 type-III impedance too low
     - with R1 near 4 kohm a 250 uA folded cascode has a loaded gain near 1
     - serious
     - R1 is 40 kohm of rsil, comparator and level detector inputs counted in the load
     - loop_gain prints loaded_gain, the low-frequency gain of error_amp with compensation
   * - R3 input ringing on PVIN
     - 100 pF behind 2 nH rings PVIN by 0.6 to 0.7 V
     - serious
     - input_decap of 1 nF with a damped part, two bonds each on PVIN and PGND
     - every whole-circuit testbench prints pvin_ring_v, and its device margin is an own row
       (device_peaks rows)
   * - R4 dead-time current in the substrate
     - LS body diode current returning through AGND moves the ZCD and VREF references
     - serious
     - LS body and the p+ ring on PGND, n-well ring on PVIN, AGND for the control blocks alone
     - power_segment schematic and layout (LS body and ring on PGND); board fixture with bond wires
       on AGND, AVDD and DVDD; zcd_trim shares the ground impedances
   * - R5 state change through off
     - a skewed 10 to 01 change passes 00, which was off, and restarts the soft start
     - serious
     - no S code is off (00 and 10 are 1.2 V), off is RST_N alone, a new S is taken on two agreeing
       synchronised samples
     - state_change with the pins skewed 3 ns in both orders; width_select testbench cases with
       skewed pins
   * - R6 windup on a downward change
     - at 60 mA in DCM only the load discharges 100 nF, VC winds below the ramp
     - serious
     - 64 cycles of forced CCM with four segments after a state change, EA output clamped about
       100 mV below the ramp valley
     - state_change prints settling time, peak reverse coil current and lowest VC for both pin
       orders (rows state_change_settling, peak_reverse_current); ea_clamp_loop shows the clamp
       loop's phase margin at every corner (own row clamp_phase_margin)

Minor findings of the plan review, each folded into the plan:

.. list-table::
   :header-rows: 1
   :widths: 18 30 26 26

   * - Finding
     - Case
     - Fix
     - Covered by
   * - ea_high domain
     - ea_high crosses from AVDD to DVDD
     - level_down on ea_high
     - converter testbench
   * - ramp valley
     - zero duty must be reachable
     - valley 0.5 V above the lowest EA output
     - ramp_generator testbench
   * - 2.5 V reverse current
     - steepest slope after the ZCD trips
     - ZCD threshold tracks VOUT and the active width
     - zcd_comparator testbench (2.5 V is not a case of zcd_trim)
   * - width hysteresis
     - width must rise fast on a load step
     - two count thresholds, four segments after four CCM cycles
     - width_select testbench, load_step
   * - ZCD latch near the clock edge
     - at 80 mA the comparator may decide near the edge
     - ZCD latch listens only while the LS command is on
     - power stage testbench
   * - DCM flag definition
     - a skipped cycle must count as DCM
     - DCM flag set by the ZCD latch or by a cycle with no HS pulse
     - pulse_skip_tb, dcm_idle_tb
   * - reset release
     - reset must assert at once and release on a clock
     - asynchronous assert, two-flop release
     - width_select testbench
   * - dead time
     - 1.0 ns of dead time costs about 3 mW at light load
     - dead time budget 0.2 to 0.6 ns
     - dead_time testbench, 10 samples at every corner (own row dead_time); the model bench measures
       the time LX spends under -0.3 V and its power (0.5 to 1.6 ns a cycle at 60 mA, 2026-12-24), and
       the planted fault ls_turn_on_pullup collapses the dead time and fails dead_time; on a patched
       copy at tt its block decks give T_DT 0.26 ns and E_SW 240 pJ (shoot-through), and the model's
       efficiency falls from 75.2% to 70.9% (model bench run by hand, 2026-12-24)
   * - gate charge
     - 14 mW of gate drive at full width
     - counted in the loss table
     - segment_loss on the extracted segment; the model bench measures the charge drawn from PVIN by
       one extracted segment's drivers at every corner (11.5 to 15.4 pC a cycle, 2026-12-24), and the
       model counts it as a loss of its own
   * - divider leg switch
     - switch resistance in the ratio
     - switch at the ground end, under 0.1% of its leg
     - ea_match, 10 samples at every corner (own row ea_divider_error)
   * - 96% duty at 2.5 V
     - 3.0 V and ss need a long HS pulse
     - off pulse at most 0.6 ns or skipped
     - converter at 2.5 V at every corner
   * - CPU time
     - whole-circuit transients must fit CI
     - run-cost budget, see R11
     - ``.ci/run`` prints CPU and wall time of ``signoff run``

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - light-load pulse skipping
     - with VC clamped at the ramp valley, comparator offset and the leading-edge blanking still give
       the high side a short pulse every cycle, so VOUT rises at 1.2 V and 3.6 V with no load
     - serious
     - the clamp holds VC about 100 mV below VALLEY, and a cycle that starts with VC below the
       valley gets no high-side pulse and counts as a DCM cycle
     - pulse_skip_tb and ea_clamp_tb; whole-circuit run no_load (own row no_load_vout)
   * - restart with a charged output
     - a state change out of reset would force CCM with SS near zero, and the low side would drain
       the output
     - serious
     - the first agreeing S samples after reset set the state without a change event, and a change
       within 192 cycles of the first state only moves the divider leg
     - width_select testbench cases; whole-circuit run restart (own row restart_droop)
   * - width hysteresis near the DCM boundary
     - at 2.5 V and about 36 mA four segments flag DCM and two do not, so the width toggles
     - serious
     - the DCM flag needs a ZCD trip at least 2.9 ns before the set edge with four segments and
       1.2 ns otherwise
     - dcm_idle_tb; width sweeps (own rows width_changes)

Changes after the reviews
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - Change
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - control pin damping (leaf cell pin_damping)
     - AVDD, DVDD, AGND and the VOUT sense pin each behind a 1 nH bond wire with only device
       capacitance on the chip ring with a Q over 50 at every edge
     - serious
     - 200 pF and 100 pF MIM behind 3 ohm from AVDD and DVDD to AGND, 100 pF behind 3 ohm from AGND
       to PGND, 100 ohm in series with the sense pin
     - pin_damping_tb; every whole-circuit testbench
   * - width logic clock in the whole-circuit testbenches
     - the ngspice input bridge reports a level between its thresholds as unknown, so each clock
       edge reached the logic as 0 to x and then x to 1, two rising edges, and every count of
       width_select ran at twice its rate (a 16-cycle window of 8 cycles)
     - serious
     - the d_cosim wrapper takes each input as high only when it is known to be high
     - a two-source ngspice deck with 0.5 ns clock edges (reset to RUN in 7 clock periods, 4 before
       the fix); every whole-circuit testbench after it

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7 reverse current in forced CCM
     - state change from 1.8 to 1.2 V at 60 mA: the LS conducts almost the whole period, the coil
       reaches -0.39 A at ff_cold and the runs stop with a time step too small
     - serious
     - in forced CCM the ZCD threshold moves to about -150 mA, its latch cuts the LS there and the HS
       turns on after the dead time
     - state_change with S1 first at every corner (rows state_change_settling and
       peak_reverse_current, at most 250 mA), and state_change_s0_first at tt (rows
       state_change_s0_first_settling and peak_reverse_current_s0_first); with both orders at every
       corner, all met in the clean-clone CI run of 2026-12-24 (1.09 to 1.25 us, 144 to 154 mA)
   * - R8 device peaks beyond the supply
     - eff_1v8_80ma at tt: LX falls to -1.7 V at each HS turn-off and the HS sees 5.0 V of VDS
     - serious
     - the LS turns on once LX has fallen, sensed in gate_timing, and its last driver stage
       (40/80 um) holds the gate within 0.3 V of PGND; still open, because the low side's driver
       adds about 0.5 ns after LX falls and LX sits near -1.2 V until the gate rises. A last stage
       qualified by LX in the segment cut that time to about 0.2 ns and raised the efficiency at
       1.8 V and 80 mA by 0.9 to 2.6 points, but stopped the state change, so it was not kept
     - device_peaks rows: the least headroom against the supply plus 1.0 V (VDS), plus 0.3 V (VGS)
       and 0.3 V of PVIN ringing, in every whole-circuit testbench
   * - R9 ZCD residual over the corners
     - zcd_trim at ss_hot, 1.8 V: 38.5 mA against 25 mA
     - serious
     - an offset term proportional to VOUT and a search on the worse of 1.2 and 1.8 V; the loop
       delay is still about 2.6 ns at ss_hot, so the row stays open (45.4 mA at ss_hot)
     - zcd_trim on 10 samples at every corner (row zcd_residual), the untrimmed figure printed
   * - R10 the HS start waits for the ramp reset
     - 2.5 V at 22 mA, tt: the HS starts 3 ns after the edge and no DCM flag comes, so the width
       never narrows
     - serious
     - the latch sets at a delayed copy of the clock edge with OFF blanked until then, the skip is
       decided from VC against VALLEY at the edge, the idle time counts to the set edge
     - width sweeps at 2.5, 1.8 and 1.2 V (own rows width_changes and setting_vc_step, each
       state). Each sweep narrows once and widens once at tt; the VC step at the change from the dcm
       to the ccm setting is 48 to 80 mV against 20 mV, so the setting_vc_step rows stand open
   * - R11 run cost
     - the CI run took 69 minutes on 8 cores with whole-circuit transients at 250 to 300 s of CPU a
       simulated microsecond
     - serious
     - run lengths of the plan's table, fewer devices, typed initial conditions, a faster soft start
     - ``.ci/run`` prints the CPU seconds and wall time of ``signoff run``; notes on simulation
       cost. The last clean-clone CI run of 2026-12-24 took 25 277 s of CPU against 10 000 s, with
       the model bench's four whole-circuit runs of 1.5 us (about 2 000 s) the plan counted, so the
       budget stands open
   * - R12 start-up overshoot
     - converter start at 1.2 V and 20 mA, tt: the output overshoots to 1.31 V (9%)
     - serious
     - a soft start whose degenerated pair slows SS over the 0.4 V below VREF, so SS passes VREF
       at about 0.09 V/us: 0.58% at tt and at most 0.95% (CI run of 2026-12-25); the
       narrowing after the hand-over still sags the output by up to 2.3% at 20 mA (R20)
     - converter prints the start-up overshoot at every corner (own row startup_overshoot, at most
       3%)
   * - R13 dead time under mismatch
     - no run showed the dead time at the power gates over corners and samples
     - serious
     - none needed: the smallest dead time over 10 samples is 0.15 ns at ff_cold and 0.23 to
       0.37 ns at the other corners (signoff sim of 2026-12-23)
     - dead_time testbench, both edges, 10 samples at every corner (own row dead_time, at least
       0.1 ns)
   * - R14 no current limit in an upward change
     - change to 2.5 V at 90 mA, ff_cold: the coil reaches 0.55 A and the HS sees 6.1 V
     - serious
     - leaf cell current_limit ends the HS pulse at about 300 mA, scaled by the active width and
       blanked at turn-on; it trips at 262 to 334 mA over the corners in its block testbench. The
       error amplifier got an upper clamp of VC, now at the ramp's peak (R29). With the limit wired,
       the change to 2.5 V then peaks at 252 to 326 mA but still overshoots to 2.57 to 2.63 V,
       because the output reaches 2.5 V with about 200 mA in the coil, so the limit stays held low
       in the top level and the row stands open
     - converter prints the peak coil current at every corner (own row peak_coil_current, at most
       350 mA); current_limit_tb shows the trip point over the corners
   * - R15 trim bits without shifters
     - from DVDD at 1.08 V the largest trim switch gets about 0.55 V of VGS
     - serious
     - trim units are NMOS sinks switched at their grounded sources by the TRIM pins at DVDD level,
       and the five trim level shifters are gone
     - zcd_trim at every corner, TRIM pins driven at vdd_core through the product's input path
   * - R16 no narrowing from four segments at light load
     - 1.2 V at 20 mA entered with four segments: no DCM flag, 55.7% instead of 59.9%
     - serious
     - R10 and R9
     - eff_1v2_20ma entered with four segments and the ccm setting, window after the logic has
       narrowed, width printed: one segment from 0.29 us at every corner, 54.1 to 63.6% (clean-clone
       CI run of 2026-12-24)

Review of the corners, layout and model
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17 the ZCD threshold does not track the low side
     - the trim search's cycle at ss_hot, 1.8 V: the comparator's input crosses at 8.3 mA against
       31.7 mA at tt, because the threshold is the small difference of two bias-set drops while the
       low side rises from 3.85 to 5.3 ohm
     - serious
     - open, not yet built: the threshold set across a replica of the active low side with the trim
       and the VOUT term fed into it, a second gain stage, TRIP driving a split last stage of the LS
       driver
     - zcd_trim on 10 samples at every corner (row zcd_residual, in signoff/pending at 45.4 mA in the
       clean-clone CI run named under R22)
   * - R18 the trim search does not run a 20 mA cycle
     - zcd_trim at ss_hot, 1.2 V: the measured cycle delivers -9.8 mA, and the ZCD latch starts
       wherever the operating point leaves it
     - serious
     - open, not yet built: the HS pulse timed at each corner for 20 mA, the latch in a known state,
       the second of two cycles measured
     - zcd_trim, printing the delivered current of each measured cycle (row zcd_residual, pending)
   * - R19 the LS turn-on follows LX through seven nodes
     - every switching whole-circuit testbench: LX stays under -0.5 V for 1.6 to 1.8 ns a cycle and
       the HS sees 5.2 to 6.2 V
     - serious
     - open, not yet built: the LS driver's early stages switch at the HS turn-off command and only
       the last stage waits for LX
     - the device_peaks rows of every whole-circuit testbench (pending, -1.60 V at worst in the CI
       run named under R22) and dead_time on 10 samples (met, 0.154 ns at ff_cold)
   * - R20 the compensation setting changes while the output is in error
     - width_sweep at 2.5 V: VC steps by 80.5 mV at the widening
     - serious
     - open, not yet built: dcm_mode follows the width only once an output tap shows the error under
       about 7 mV
     - the three setting_vc_step rows (pending, 80.0, 49.0 and 61.1 mV in the CI run named under
       R22), the sag after the start at 20 mA (notes on the soft start), loop_gain
   * - R21 an upward state change winds up the integrator, so the current limit stays out of service
     - converter, change to 2.5 V: with current_limit wired in the output overshoots to 2.57 to
       2.63 V; held low, the coil reaches 424 mA at tt
     - serious
     - open, not yet built: the soft start pulled to the output tap's level at an upward change, the
       integrator held while ILIM is asserted, current_limit in service
     - peak_coil_current (pending, 424 mA at tt in the CI run named under R22) and regulation in the
       converter's change to 2.5 V at every corner
   * - R22 run cost
     - the clean-clone CI run of 2026-12-24 took 25 277 s of CPU and 66 minutes on 8 cores, about
       three and a half hours on 2 cores; the time points follow the events of each clock period, not
       ringing
     - serious
     - the bar of 14 000 s (200 s a simulated microsecond, 12 us a corner, 8 us at tt alone), with
       the 10 000 s aim listed. Kept: the second pin order of the state change at tt alone, the
       converter's two changes as one run, static level shifters of four devices on the ten lines
       that hold still, and the power stage testbench's operating point by source stepping. Tried
       and not kept: reltol 2e-3 and xtrtol 12 with a smooth clock (runs stopped at ff_cold and
       ss_cold), typed running states for the efficiency windows (eff_1v8_80ma stopped at ss_hot,
       eff_1v2_20ma and the model's run did not settle within 0.3 points). The bar is still missed
     - ``.ci/run`` prints the CPU and wall time of ``signoff run``: 22 392 s and 3 354 s in the
       clean-clone CI run of 2026-12-24 on commit "Converter: the change run reads 2.5 V 1.0 to
       1.3 us after its change, as before the merge; 2.8 us"; the notes on simulation cost hold the
       counts of the same 0.3 us piece of eff_1v8_80ma before and after each change. Pending row
       run_cost
   * - R23 a load release overshoots by 6%
     - 1.8 V at tt, load from 90 to 30 mA in 10 ns: the output peaks at 1.906 V half a microsecond
       after the step
     - serious
     - open, not yet built: a fast path on the output tap that skips the HS pulse while the output
       sits about 1.5% high, or a faster DCM loop
     - none yet: the release is to be added to load_step after its step up, with rows for its peak
       and its recovery
   * - R24 FB cannot tell the output's error
     - an output error shows at FB divided by 46 to 74, so a comparison at FB cannot judge it
     - serious
     - open, not yet built: every such comparison reads an output tap switched by leg[2:0]
     - the setting_vc_step rows, peak_coil_current (both pending) and the load-release rows to come
   * - R25 a skip at the trip point starves the integrator
     - 1.8 V at tt, release from 90 to 30 mA with a working skip: VC falls at 0.12 V/us and recovery
       takes 2.0 to 2.8 us
     - serious
     - open, not yet built: a few uA drawn from the C1 node while skipping
     - the load-release rows to come
   * - R26 edges where LX never falls
     - forced CCM at ss_hot: the reverse cut takes LX to 4.64 V; at 2.5 V a light HS turn-off
       leaves LX above 0 V, so an LS that waits for LX never starts
     - serious
     - open, not yet built: the reverse cut ends on LX too, and the LS fallback runs from the HS
       turn-off command
     - device_peaks of state_change at every corner (pending), the width sweep at 2.5 V and
       eff_1v2_20ma
   * - R27 0.1 ns is too late for the LS
     - LX passes -0.7 V 15 to 19 ps after PGND, and a gate that rises 0.1 ns after the crossing
       leaves LX on the -1.2 V floor for about 70 ps
     - serious
     - open, not yet built: the LS gate pre-biased under the 0.6 V of the dead-time row from the HS
       turn-off command
     - the device_peaks rows (pending) and dead_time on 10 samples (met)
   * - R28 the run-cost bar against the runs
     - with the second pin order at tt and the load release, the runs come to about 15.3 us a
       corner and 13.25 us at tt alone, about 15 700 s, and the trim search already costs 1 668 s
       against 1 000 s
     - serious
     - runs merged where a deck serves several rows: the changes to 1.8 and 2.5 V are one run of
       2.8 us in place of two of 1.5 us, and the second pin order runs at tt alone. The runs now
       simulate 14.13 us a corner and 12.26 us at tt alone, against 16.63 and 9.96 us. The trim
       search is unchanged: source stepping for its operating point moved its result, because the
       operating point sets the ZCD latch (notes on simulation cost)
     - the notes on simulation cost (run schedule); pending row run_cost, with the shortfall: 22 392 s
       of CPU against 14 000 s in the same CI run
   * - R29 upper clamp under the ramp peak
     - ff, bcs, -20 C, 3.0 V, 90 mA: 2.200 V; clamp 0.92 V, ramp 1.20 V
     - serious
     - TOP, the ramp's held peak
     - regulation_2v5_3v0, phase_margin_3v0 (met, CI run of 2026-12-25)
   * - R30 a start into no load keeps its overshoot
     - tt, 3.6 V, 1.2 uA: 1.289 V after the hand-over, still 1.288 V at 3 us
     - serious
     - the soft start of R12, landing the reference over about 1 us
     - startup_no_load, 1.45 us at tt (met, CI run of 2026-12-26)
   * - R31 no power-on reset
     - RST_N rising with DVDD: width_select is never reset and starts in any state
     - serious
     - README and datasheet pin tables: hold RST_N low until supplies are in range and CLK runs
     - documents only, no run
   * - R32 no-load start from 3.0 V overshoots
     - ss_cold, 3.0 V, 1.2 uA: 1.234 V at 3 us
     - serious
     - width_select narrows after 4 DCM cycles during start-up; 4.0 us start run
     - startup_no_load_3v0, 1.73 us (met, CI run of 2026-12-26)
   * - R33 start-up time read past its run
     - ss_hot, 3.0 V, 20 mA: 0.93% low, rising 22 mV/us at 4.0 us
     - minor
     - README and datasheet: start-up figures hold over the 4.0 us start run alone
     - documents only; CI run of 2026-12-26
