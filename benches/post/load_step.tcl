# Load step figures

source [file join [file dirname [info script]] .. .. tools measure.tcl]

set wave [measure::read_wave [file join $env(SIGNOFF_DIR) vload.dat]]

# final value from the last 0.3 us, recovery to 1 percent of it
set final [measure::mean $wave 1.5e-6 1.8e-6]
puts [format "vout_final_v = %.4f" $final]
set recovery [measure::settle_time $wave 0.6e-6 $final 0.01 1.8e-6]
puts [format "recovery_us = %.4f" [expr {$recovery * 1e6}]]
