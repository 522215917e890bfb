# State change figures

source [file join [file dirname [info script]] .. .. tools measure.tcl]

# settling to 2 percent of 1.2 V from the first pin edge, in both orders
set worst 0.0
foreach run {s1_first s0_first} {
    set wave [measure::read_wave [file join $env(SIGNOFF_DIR) $run.dat]]
    set settling [measure::settle_time $wave 0.3e-6 1.2 0.02 2.3e-6]
    puts [format "settling_%s_us = %.4f" $run [expr {$settling * 1e6}]]
    set worst [expr {max($worst, $settling)}]
}
puts [format "settling_us = %.4f" [expr {$worst * 1e6}]]
