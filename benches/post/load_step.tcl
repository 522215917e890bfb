# Load step figures

source [file join [file dirname [info script]] .. .. tools measure.tcl]

set wave [measure::read_wave [file join $env(SIGNOFF_DIR) vload.dat]]

# The output is judged without its switching ripple: the mean over each 15.625 ns clock
# period, stamped at the end of the period. The ripple and the ESL spikes of the output
# capacitor reach about 30 mV peak to peak, more than the 1% band of 18 mV.
set period 15.625e-9
set means [measure::period_means $wave 0.2e-6 $period 1.5e-6]

# final value from the last 0.2 us, recovery to 1 percent of it from the step at 0.4 us
set final [measure::mean $wave 1.3e-6 1.5e-6]
puts [format "vout_final_v = %.4f" $final]
set recovery [measure::settle_time $means 0.4e-6 $final 0.01 [lindex $means 0 end]]
puts [format "recovery_us = %.4f" [expr {$recovery * 1e6}]]

# the raw waveform, ripple included, for comparison
if {[catch {measure::settle_time $wave 0.4e-6 $final 0.01 1.5e-6} raw]} {
    puts "the output with its ripple does not stay within 1% by 1.5 us"
} else {
    puts [format "recovery_with_ripple_us = %.4f" [expr {$raw * 1e6}]]
}

