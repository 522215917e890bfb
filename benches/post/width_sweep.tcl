# Width sweep figures: every change of the stage width while the load moves through the
# DCM boundary. en1 is on for two or four segments, en3 for four; both are level-shifted
# to AVDD (3.0 V at least), so 1.5 V tells high from low.

source [file join [file dirname [info script]] .. .. tools measure.tcl]

set folder $env(SIGNOFF_DIR)
set threshold 1.5
set load [measure::read_wave [file join $folder iload.dat]]

set changes 0
foreach signal {en1 en3} {
    set wave [measure::read_wave [file join $folder $signal.dat]]
    set count 0
    foreach edge [measure::edges $wave $threshold 0.1e-6] {
        lassign $edge time direction
        incr changes
        incr count
        puts [format "%s_%s_%d_at_us = %.3f" $signal $direction $count [expr {$time * 1e6}]]
        puts [format "%s_%s_%d_load_ma = %.2f" $signal $direction $count [measure::value_at $load $time]]
    }
}
puts "width_changes = $changes"

# VC step at each change of the compensation setting: the mean of VC over the clock cycle
# after the change less the mean over the cycle before it
set vc [measure::read_wave [file join $folder vc.dat]]
set period 15.625e-9
set largest 0.0
set count 0
foreach edge [measure::edges [measure::read_wave [file join $folder dcm_mode.dat]] $threshold 0.1e-6] {
    lassign $edge time direction
    incr count
    set before [measure::mean $vc [expr {$time - $period}] $time]
    set after [measure::mean $vc $time [expr {$time + $period}]]
    set step [expr {($after - $before) * 1000.0}]
    puts [format "vc_step_%d_mv = %.2f" $count $step]
    set largest [expr {max($largest, abs($step))}]
}
if {$count == 0} {
    puts "the compensation setting did not change"
} else {
    puts [format "vc_step_max_mv = %.2f" $largest]
}
