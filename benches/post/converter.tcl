# Converter figures

source [file join [file dirname [info script]] .. .. tools measure.tcl]

set folder $env(SIGNOFF_DIR)

# mean output over the last 0.3 us at each level: the end of the start run, and the 0.3 us
# before each change of the change run and before its end
set worst 0.0
foreach {run target from to} {start 1.2 3.7e-6 4.0e-6 changes 1.8 1.2e-6 1.5e-6 changes 2.5 2.5e-6 2.8e-6} {
    set wave [measure::read_wave [file join $folder $run.dat]]
    set mean [measure::mean $wave $from $to]
    set error [expr {abs($mean - $target) / $target * 100}]
    puts [format "vout_%s_v = %.4f" [string map {. v} $target] $mean]
    set worst [expr {max($worst, $error)}]
}
puts [format "vout_error_pct = %.3f" $worst]

# Start-up and settling are judged on the output without its switching ripple: the mean
# over each 15.625 ns clock period, stamped at the end of the period (as for the load step).
set period 15.625e-9

# start-up from reset release to 2 percent of 1.2 V, and the overshoot on the way
set wave [measure::read_wave [file join $folder start.dat]]
set means [measure::period_means $wave 50e-9 $period 4.0e-6]
set startup [measure::settle_time $means 50e-9 1.2 0.02 [lindex $means 0 end]]
puts [format "startup_us = %.3f" [expr {$startup * 1e6}]]
puts [format "startup_overshoot_pct = %.3f" [measure::overshoot_pct $means 50e-9 1.2]]

# settling after each state change, to 2 percent of the new level, judged up to the next change
set wave [measure::read_wave [file join $folder changes.dat]]
foreach {name target from to} {up 1.8 0.2e-6 1.5e-6 top 2.5 1.5e-6 2.8e-6} {
    set means [measure::period_means $wave $from $period $to]
    set settling [measure::settle_time $means $from $target 0.02 [lindex $means 0 end]]
    puts [format "settling_%s_us = %.3f" $name [expr {$settling * 1e6}]]
}
