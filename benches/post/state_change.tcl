# State change figures

source [file join [file dirname [info script]] .. .. tools measure.tcl]

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh benches/post/state_change.tcl RUN ..."
    exit 1
}

# settling to 2 percent of 1.2 V from the first pin edge, judged on the output without its
# switching ripple: the mean over each 15.625 ns clock period, stamped at the end of the
# period (as for the load step)
set period 15.625e-9
set worst 0.0
foreach run $argv {
    set wave [measure::read_wave [file join $env(SIGNOFF_DIR) $run.dat]]
    set means [measure::period_means $wave 0.3e-6 $period 2.3e-6]
    set settling [measure::settle_time $means 0.3e-6 1.2 0.02 [lindex $means 0 end]]
    puts [format "settling_%s_us = %.4f" $run [expr {$settling * 1e6}]]
    set worst [expr {max($worst, $settling)}]
}
puts [format "settling_us = %.4f" [expr {$worst * 1e6}]]
