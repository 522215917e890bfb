# Converter bench figures

source [file join [file dirname [info script]] .. .. tools measure.tcl]

set wave [measure::read_wave [file join $env(SIGNOFF_DIR) vload.dat]]

# mean output in the last 0.5 us of each state
set worst 0.0
foreach {target from to} {1.2 5.5e-6 6e-6 1.8 8.5e-6 9e-6 2.5 11.5e-6 12e-6} {
    set mean [measure::mean $wave $from $to]
    set error [expr {abs($mean - $target) / $target * 100}]
    puts [format "vout_%s_v = %.4f" [string map {. v} $target] $mean]
    set worst [expr {max($worst, $error)}]
}
puts [format "vout_error_pct = %.3f" $worst]

# start-up from reset release to 2 percent of 1.2 V
set startup [measure::settle_time $wave 50e-9 1.2 0.02 6e-6]
puts [format "startup_us = %.3f" [expr {$startup * 1e6}]]
