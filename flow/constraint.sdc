# width_select constraints

current_design width_select

# 64 MHz clock
set clk_period 15.625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive, load and fanout
set inputs [get_ports {s[*] dcm_flag ea_high rst_n}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs
set_max_fanout 8 [current_design]

# S, the DCM flag, ea_high and the reset come from the analog blocks at any time and
# each enters through its own synchroniser, so they are given a delay against clk
# that leaves the first stage most of a period.
set_input_delay -clock clk -max [expr {0.4 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# The enables go to the level shifters of the power stage.
set_output_delay -clock clk -max [expr {0.4 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
