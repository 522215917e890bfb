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
