# State change figures

source [file join [file dirname [info script]] .. .. tools measure.tcl]

set wave [measure::read_wave [file join $env(SIGNOFF_DIR) vload.dat]]

# settling to 2 percent of 1.2 V after each change, from the first pin edge
set first [measure::settle_time $wave 0.8e-6 1.2 0.02 3.0e-6]
set second [measure::settle_time $wave 5.0e-6 1.2 0.02 7.2e-6]
puts [format "settling_s1_first_us = %.4f" [expr {$first * 1e6}]]
puts [format "settling_s0_first_us = %.4f" [expr {$second * 1e6}]]
puts [format "settling_us = %.4f" [expr {max($first, $second) * 1e6}]]
