# Crossings of the specification's ranges

`make crossings` runs the shortest testbench of each block once at four corners that the four sign-off
corners do not cover, and prints what each prints. The corners are in benches/blocks/crossings.toml:

| corner | devices | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold_low | ss | 3.0 V | -20 C | wcs |
| ff_hot_low | ff | 3.0 V | 85 C | bcs |
| ff_wcs | ff | 3.6 V | 27 C | wcs |
| ss_bcs | ss | 3.0 V | 27 C | bcs |

The figures below come from one `make crossings` run of 2026-12-23 on the circuit with the delayed PWM set,
the PMOS-pair ZCD and the two-rate soft start (schematic). Of 64 runs, 10 failed to give their figures.

## Results

| block testbench | what was read | result |
|---|---|---|
| bias_tb | mirror outputs | 10.13 to 10.16 uA, compliance current 9.87 to 9.93 uA: works |
| ea_clamp_loop | clamp loop phase margin | 48.2 to 51.6 deg: works |
| loop_gain | loop phase margin at 1.2 V, 90 mA | 62 to 72 deg, loaded gain 8.6 to 11.9: works |
| error_amp_tb | open-loop amplifier into 1 pF | at ss_cold_low and ss_bcs the unity-gain measure finds no crossing and the run fails; at ff_hot_low and ff_wcs the amplifier alone has 20 to 24 deg at 60 to 64 MHz. The loop itself keeps 62 deg or more (loop_gain), so this is the amplifier without its network, but the testbench's failed measure is open |
| input_decap_tb | PVIN ringing at a current step | 318 to 336 mV against the 300 mV of the device-peak limit: missed at every crossing |
| level_detector_tb | threshold and hysteresis | 305 to 349 mV, 52 to 56 mV: works |
| level_shift_tb | delays | up 441 to 1199 ps (the clock path's 0.5 ns budget is missed at the slow crossings, as at ss_hot and ss_cold), down 141 to 942 ps |
| pwm_comparator_tb | delays | rise 1.4 to 2.6 ns, fall 1.0 to 1.7 ns: slower than the 1 ns budget at every crossing |
| ramp_generator_tb | amplitude and reset | 0.91 to 1.12 V, reset residual 3 to 56 mV: works |
| soft_start_tb | time to VREF, slow slope | 1.30 to 1.49 us after RUN, 0.083 to 0.097 V/us: works |
| zcd_comparator_tb | delay and trip points | delay 1.62 to 1.63 ns, forced-CCM trip -110 to -166 mA: works, with the delay above the plan's 1.6 ns |
| pin_damping_tb | peak loop impedances | 3.9 to 5.2 ohm on AVDD and DVDD, 88 to 115 ohm on the sense pin: works |
| power_stage | smallest dead time | 0.114 ns at ff_wcs, 0.19 to 0.23 ns elsewhere: works, with little margin at ff_wcs |
| pulse_skip_tb | skip, minimum and full pulses | skips and flags at every crossing; at ff_hot_low the minimum pulse is 0.33 ns against about 2 ns elsewhere |
| dcm_idle_tb | DCM flag idle thresholds | the measures trip_time and set_time find nothing at any crossing, and the runs fail |
| current_limit_tb | trip point | every run stops with a time step too small in its first picoseconds |

## Open

The testbenches that fail to run (dcm_idle_tb, current_limit_tb at these corners, error_amp_tb's gain
crossing at the slow ones) and the PVIN ringing of input_decap stand in `signoff/pending` under
crossings.
