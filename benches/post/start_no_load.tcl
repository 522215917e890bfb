# Start into no load: figures

source [file join [file dirname [info script]] .. .. tools measure.tcl]

set folder $env(SIGNOFF_DIR)

# The output is judged without its switching ripple, as the mean over each 15.625 ns clock
# period stamped at the end of the period, from the reset release at 50 ns to the end of
# the run. Start-up is the time until those means stay within 2 percent of 1.2 V.
set release 50e-9
set period 15.625e-9
set wave [measure::read_wave [file join $folder start_no_load.dat]]
set means [measure::period_means $wave $release $period [lindex $wave 0 end]]
# the peak and the end are printed first, so that a start that does not settle still shows them
puts [format "overshoot_no_load_pct = %.3f" [measure::overshoot_pct $means $release 1.2]]
puts [format "vout_end_v = %.4f" [lindex $means 1 end]]
set startup [measure::settle_time $means $release 1.2 0.02 [lindex $means 0 end]]
puts [format "startup_no_load_us = %.3f" [expr {$startup * 1e6}]]
