# Crossings of the specification's ranges

`make crossings` runs the shortest testbench of each block once at five corners that the four sign-off
corners do not cover, and prints what each prints. The corners are in benches/blocks/crossings.toml:

| corner | devices | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold_low | ss | 3.0 V | -20 C | wcs |
| ff_hot_low | ff | 3.0 V | 85 C | bcs |
| ff_wcs | ff | 3.6 V | 27 C | wcs |
| ss_bcs | ss | 3.0 V | 27 C | bcs |
| ss_bcs_cold | ss | 3.0 V | -20 C | bcs |

The figures below come from one `make crossings` run of 2026-12-23 on the circuit with the delayed PWM set,
the PMOS-pair ZCD and the two-rate soft start (schematic), at the first four corners. Of 64 runs, 10 failed
to give their figures. ss_bcs_cold was added on 2026-12-25, when the 2.5 V state from 3.0 V was found
short of duty with bcs passives; `make crossings` has not been run at it as a whole.

## Results

| block testbench | what was read | result |
|---|---|---|
| bias_tb | mirror outputs | 10.13 to 10.16 uA, compliance current 9.87 to 9.93 uA: works |
| ea_clamp_loop | clamp loop phase margin | 48.2 to 51.6 deg: works |
| loop_gain | loop phase margin at 1.2 V, 90 mA | 62 to 72 deg, loaded gain 8.6 to 11.9: works |
| loop_gain | 2.5 V at 10 and 90 mA, ramp amplitude and TOP read at the corner (`--at vout_set=2.5 --at iload=0.01,0.09`, five crossings, 2026-12-25) | output within 0.53% at 90 mA, duty 0.903 to 0.906, phase margin 52.7 to 81.5 deg, TOP 15 to 91 mV above the ramp peak: works |
| ramp_generator_tb | TOP over the ramp peak (ss_bcs, ff_hot_low and ff_wcs, 2026-12-25; ss_cold_low has the settings of ss_cold) | 31, 20 and 88 mV, 76 mV at ss_cold: works |
| error_amp_tb | open-loop amplifier into 1 pF | gain 80.2 to 81.4 dB, offset under 0.13 mV, unity gain at 61 to 67 MHz with 20.5 to 28.1 deg (the amplifier alone; the loop keeps 62 deg or more in loop_gain): works, after the testbench fix below |
| input_decap_tb | PVIN at 150 mA high-side pulses | largest excursion from the supply 167 to 184 mV (the device-peak rows allow 0.3 V, the block 0.2 V), 318 to 336 mV peak to peak: works, see below |
| level_detector_tb | threshold and hysteresis | 305 to 349 mV, 52 to 56 mV: works |
| level_shift_tb | delays | up 441 to 1199 ps (the clock path's 0.5 ns budget is missed at the slow crossings, as at ss_hot and ss_cold), down 141 to 942 ps |
| pwm_comparator_tb | delays | rise 1.4 to 2.6 ns, fall 1.0 to 1.7 ns: slower than the 1 ns budget at every crossing |
| ramp_generator_tb | amplitude and reset | 0.91 to 1.12 V, reset residual 3 to 56 mV: works |
| soft_start_tb | time to VREF, slow slope | 1.30 to 1.49 us after RUN, 0.083 to 0.097 V/us: works |
| zcd_comparator_tb | delay and trip points | delay 1.62 to 1.63 ns, forced-CCM trip -110 to -166 mA: works, with the delay above the plan's 1.6 ns |
| pin_damping_tb | peak loop impedances | 3.9 to 5.2 ohm on AVDD and DVDD, 88 to 115 ohm on the sense pin: works |
| power_stage | smallest dead time | 0.114 ns at ff_wcs, 0.19 to 0.23 ns elsewhere: works, with little margin at ff_wcs |
| pulse_skip_tb | skip, minimum and full pulses | skips and flags at every crossing; at ff_hot_low the minimum pulse is 0.33 ns against about 2 ns elsewhere |
| dcm_idle_tb | DCM flag idle thresholds | idle to the set for the flag 1.07 to 1.47 ns with one or two segments and 2.64 to 2.89 ns with four, one flag change each: works, after the testbench fix below |
| current_limit_tb | trip point, four segments | 262 mA at ss_cold_low, 329 mA at ff_hot_low, 283 mA at ss_bcs, 361 mA at ff_wcs: missed at ff_wcs (300 mA within 50 mA), works elsewhere, after the testbench got damped supply loops (runs of 2026-12-24) |

## Testbench fixes

The crossing runs of 2026-12-23 found three testbench faults, which these runs of 2026-12-24 (`signoff sim
benches/blocks/crossings.toml BENCH --corner C`, each crossing, schematic) no longer show:

- dcm_idle_tb took its half-supply level from `vdd`, a parameter that the control section cannot read as a
  vector, so every measure failed at every corner, the sign-off corners included. The level is now measured
  on AVDD.
- error_amp_tb broke its DC feedback with 1 Gohm and 1 F. At the slow crossings gmin and source stepping
  failed, and the transient operating point that ngspice falls back on held FB on the 1 F at 0 V, so VC sat
  at AVDD and no gain was left to measure. The test signal is now injected in series behind the ideal
  feedback source, so the DC loop is closed and -VC/FB is still the loaded open-loop gain (81.0 dB and
  64.9 MHz at tt, as before).
- input_decap_tb printed only the peak-to-peak swing of PVIN, which the notes compared with the 0.3 V that
  the device-peak rows allow for the excursion from the supply. It now also prints that excursion
  (177 mV at tt, 167 to 184 mV at the crossings).

## Open

current_limit trips at 361 mA with four segments at ff_wcs (fast devices, 3.6 V, slow passives), 11 mA beyond
the 350 mA that the current limit allows. It stands in `signoff/pending` under crossings. The error
amplifier alone has 20.5 to 28.1 deg of phase margin into 1 pF, which is printed and not a row, since the
amplifier always runs inside the type-III network.
