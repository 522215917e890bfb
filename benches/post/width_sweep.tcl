# Width sweep figures

source [file join [file dirname [info script]] .. .. tools measure.tcl]

set folder $env(SIGNOFF_DIR)
set threshold 1.5
set period 15.625e-9
set load [measure::read_wave [file join $folder iload.dat]]
set en1 [measure::read_wave [file join $folder en1.dat]]
set en3 [measure::read_wave [file join $folder en3.dat]]

# segments enabled at a time: en1 is on for two or four segments, en3 for four, both
# level-shifted to AVDD (3.0 V at least), so 1.5 V tells high from low
proc segments_at {en1 en3 time} {
    global threshold
    set two [expr {[measure::value_at $en1 $time] > $threshold}]
    set four [expr {[measure::value_at $en3 $time] > $threshold}]
    return [expr {$four ? 4 : ($two ? 2 : 1)}]
}

# gather the enable edges; en1 and en3 move on the same clock edge when the width
# goes between one and four segments, so edges within a period are one change
set edges {}
foreach wave [list $en1 $en3] {
    foreach edge [measure::edges $wave $threshold 0.1e-6] {
        lappend edges [lindex $edge 0]
    }
}
set changes 0
set last_time ""
set last_width [segments_at $en1 $en3 0.1e-6]
foreach time [lsort -real $edges] {
    if {$last_time ne "" && $time - $last_time < $period} continue
    set last_time $time
    set settled [expr {min($time + $period, [lindex [lindex $en1 0] end])}]
    set width [segments_at $en1 $en3 $settled]
    incr changes
    puts [format "width_%d_at_us = %.3f" $changes [expr {$time * 1e6}]]
    puts [format "width_%d_load_ma = %.2f" $changes [measure::value_at $load $time]]
    puts [format "width_%d_segments = %d" $changes $width]
    puts "width change $changes from $last_width to $width segments"
    set last_width $width
}
puts "width_changes = $changes"

# VC step at each change of the compensation setting: the mean of VC over the clock cycle
# after the change less the mean over the cycle before it
set vc [measure::read_wave [file join $folder vc.dat]]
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
