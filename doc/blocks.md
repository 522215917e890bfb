# Block interfaces

Every control block runs from AVDD and AGND (3.0 to 3.6 V, same rail as PVIN). A logic-level signal between
control blocks swings from AGND to AVDD. Signals from the width logic arrive through level_up_static, the
clock through level_up, and the two signals going to the logic leave through level_down. Each IB pin sinks a
nominal 10 uA out of the block into bias (an NMOS mirror drain in bias, compliance down to 0.5 V above AGND),
so a block receives its current in a PMOS diode of its own. Port order is the order of the table.

| cell | ports | notes |
|---|---|---|
| power_segment | PVIN PGND LX HS_ON LS_ON EN | HS_ON high turns the high side on, LS_ON high the low side; EN low holds HS gate at PVIN and LS gate at PGND. LS body and rings on PGND |
| gate_timing | AVDD AGND CLK OFF TRIP FORCE_CCM RUN HS_ON LS_ON DCM_FLAG WIDE ILIM LX SKIP | PWM latch set at a copy of CLK rising delayed about 1 ns at tt, set dominant for a window of about 1 ns in which OFF is ignored; no set in a cycle when SKIP was high at CLK rising, unless FORCE_CCM is high; reset by OFF or ILIM for the rest of the cycle; HS_ON after LS_ON has fallen and a dead time; LS_ON once LX has fallen after HS_ON (a fallback timer turns it on when LX stays high); ZCD latch set by TRIP while LS_ON, cleared by the set; with FORCE_CCM high it also turns the HS on until the next set; RUN low holds both commands off; DCM_FLAG sampled at the set edge, set by a ZCD trip at least 1.2 ns (WIDE low) or 2.9 ns (WIDE high) before it or by a skipped cycle, held for a whole period |
| input_decap | PVIN PGND | 1 nF, part behind damping rsil |
| level_up | DVDD AVDD AGND IN OUT | IN from a kit standard cell on DVDD, OUT non-inverted at AVDD level |
| level_up_static | DVDD AVDD AGND IN OUT | as level_up without the output buffer, for lines that change only at a width or state change; edges within 5.2 ns into 50 um of hv gate |
| level_down | AVDD DVDD AGND IN OUT | OUT non-inverted at DVDD level |
| error_amp | AVDD AGND VREF SS FB VC VALLEY TOP RUN IB | the lower of VREF and SS is the reference; VC clamped about 100 mV below VALLEY from below, held there while RUN is low, and a few millivolts above TOP from above |
| compensation | AVDD AGND VOUT FB VC DCM | VOUT is VSENSE of pin_damping; R3 C3 from VOUT to FB, R2 C1 and C2 from FB to VC; DCM high adds the series R2 segment |
| feedback_divider | AGND VOUT FB LEG0 LEG1 LEG2 | VOUT is VSENSE of pin_damping; R1 with the sense resistor 40 kohm from the VOUT pin to FB; LEG0 1.2 V, LEG1 1.8 V, LEG2 2.5 V leg to AGND |
| soft_start | AVDD AGND RUN IB SS VREF | SS at AGND while RUN is low; after RUN rises SS is charged by 0.3 uA and by 3 uA through a degenerated pair that steers the 3 uA away over the 0.4 V below VREF, so SS rises at about 0.55 V/us at first, passes VREF at 0.08 to 0.10 V/us and goes on at about 0.06 V/us |
| bias | AVDD AGND IBIAS IB_EA IB_PWM IB_ZCD IB_RAMP IB_LD IB_SS | 10 uA into IBIAS, each IB_ output sinks 10 uA |
| ramp_generator | AVDD AGND CLK RUN IB RAMP VALLEY TOP | 1.0 V peak to peak from VALLEY, reset at CLK rising within 1 ns; VALLEY is a DC output; RAMP rests at VALLEY while RUN is low; TOP is the peak of RAMP held on a capacitor and lifted by 10 to 100 mV; it comes within 0.1 V of its level about three cycles after RUN rises |
| pwm_comparator | AVDD AGND RAMP VC IB OFF VALLEY SKIP | OFF high when RAMP is above VC; SKIP high when VC is under VALLEY (5 uA pair, slow) |
| zcd_comparator | AVDD AGND DVDD LX PGND VOUT LS_ON FORCE T0 T1 T2 T3 T4 WIDE2 WIDE4 IB TRIP | senses LX against PGND once the blanking time after LS_ON rising is over; TRIP high when the coil current falls to the trimmed threshold, which rises with VOUT; T0..T4 trim code at DVDD level (the TRIM pins, no level shifters), DVDD for the matched trim switch; FORCE high (AVDD level) moves the threshold to a reverse current near -150 mA with four segments; WIDE2, WIDE4 tell that two or four segments are on |
| current_limit | AVDD AGND PVIN PGND LX HS_ON WIDE4 IB ILIM | compares the HS drop (PVIN to LX) with a replica of the high side once 1.3 ns of blanking after HS_ON rising is over; ILIM high while the coil current is above about 300 mA with four segments (WIDE4 high) or 150 mA a segment with one or two; IB is the ZCD's bias line (the gate of its PMOS diode), mirrored without a diode of its own |
| level_detector | AVDD AGND VC VALLEY IB HIGH | HIGH when VC is above VALLEY + 0.3 V, with about 50 mV of hysteresis |
| pin_damping | AVDD AGND DVDD PGND VOUT VSENSE | 200 pF behind 3 ohm from AVDD and 100 pF behind 3 ohm from DVDD to AGND, 100 pF behind 3 ohm from AGND to PGND (no DC path), 100 ohm from the VOUT pin to VSENSE, which feeds feedback_divider, compensation and zcd_comparator |

width_select (SystemVerilog, DVDD) has the ports clk, rst_n, s[1:0], dcm_flag, ea_high in and en[3:0],
leg[2:0], dcm_mode, force_ccm, run out.
