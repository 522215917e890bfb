# Waveform measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools measure.tcl]
set cases [file join [file dirname [info script]] cases measure]

# known answers
test settle-known "dips below and recovers, last out of band at 1.5 us" -body {
    set wave [measure::read_wave $cases/settle_known.dat]
    format %.3f [expr {[measure::settle_time $wave 1e-6 1.8 0.01] * 1e6}]
} -result 0.500

test settle-above "overshoot from above settles at 1.7 us, 2 percent band" -body {
    set wave [measure::read_wave $cases/settle_above.dat]
    format %.3f [expr {[measure::settle_time $wave 1e-6 1.2 0.02] * 1e6}]
} -result 0.700

test settle-band "a 10 percent band takes the earlier crossing" -body {
    set wave [measure::read_wave $cases/settle_known.dat]
    format %.3f [expr {[measure::settle_time $wave 1e-6 1.8 0.1] * 1e6}]
} -result 0.000

test settle-stop "judged up to a stop time inside the waveform" -body {
    set wave [measure::read_wave $cases/never_settles.dat]
    format %.3f [expr {[measure::settle_time $wave 0 1.8 0.01 1e-6] * 1e6}]
} -result 0.000

test settle-stop-early "a stop time while still out of band fails" -body {
    set wave [measure::read_wave $cases/settle_known.dat]
    measure::settle_time $wave 1e-6 1.8 0.01 1.2e-6
} -returnCodes error -match glob -result "*does not settle*"

test mean-ramp "mean of a ramp over its second half" -body {
    set wave [measure::read_wave $cases/mean_ramp.dat]
    format %.3f [measure::mean $wave 1e-6 2e-6]
} -result 1.500

test mean-window "mean of a ramp over a window inside one segment" -body {
    set wave [measure::read_wave $cases/mean_ramp.dat]
    format %.3f [measure::mean $wave 0.5e-6 1.5e-6]
} -result 1.000

# inputs that must fail
test settle-never "a signal that ends out of band fails" -body {
    measure::settle_time [measure::read_wave $cases/never_settles.dat] 1e-6 1.8 0.01
} -returnCodes error -match glob -result "*does not settle*"

test read-missing "a missing waveform fails" -body {
    measure::read_wave $cases/no_such_file.dat
} -returnCodes error -match glob -result "*missing*"

test read-garbled "a garbled value fails" -body {
    measure::read_wave $cases/garbled.dat
} -returnCodes error -match glob -result "*not a number*"

test mean-outside "a window outside the waveform fails" -body {
    measure::mean [measure::read_wave $cases/mean_ramp.dat] 1e-6 3e-6
} -returnCodes error -match glob -result "*does not cover*"


# edges, for the width sweep
test edges-known "a pulse train: rising at 1 us, falling at 2 us, rising at 3 us" -body {
    set wave [measure::read_wave $cases/width_edges.dat]
    set out {}
    foreach edge [measure::edges $wave 1.65 0] {
        lassign $edge time direction
        lappend out [format "%.3f %s" [expr {$time * 1e6}] $direction]
    }
    set out
} -result {{1.000 rising} {2.000 falling} {3.000 rising}}

test edges-from "edges before the start time are not counted" -body {
    llength [measure::edges [measure::read_wave $cases/width_edges.dat] 1.65 1.5e-6]
} -result 2

test edges-threshold "a threshold above the signal finds no edge" -body {
    llength [measure::edges [measure::read_wave $cases/width_edges.dat] 4.0 0]
} -result 0

test edges-late "a start time after the waveform fails" -body {
    measure::edges [measure::read_wave $cases/width_edges.dat] 1.65 5e-6
} -returnCodes error -match glob -result "*ends before*"

test value-at "the value half way up an edge" -body {
    format %.3f [measure::value_at [measure::read_wave $cases/width_edges.dat] 2.0e-6]
} -result 1.650

test value-outside "a time outside the waveform fails" -body {
    measure::value_at [measure::read_wave $cases/width_edges.dat] 5e-6
} -returnCodes error -match glob -result "*does not cover*"

# period means, for the load step
test period-means-known "ripple periods: the base reaches 0.5 percent at 1.364 us, the last period out of band ends at 1.36 us" -body {
    set wave [measure::read_wave $cases/ripple_step.dat]
    set means [measure::period_means $wave 1.0e-6 10e-9 2.0e-6]
    format %.2f [expr {[measure::settle_time $means 1.0e-6 1.8 0.005 2.0e-6] * 1e6}]
} -result 0.36

test period-means-raw "the same signal with its ripple never stays within 0.5 percent" -body {
    measure::settle_time [measure::read_wave $cases/ripple_step.dat] 1.0e-6 1.8 0.005 2.0e-6
} -returnCodes error -match glob -result "*does not settle*"

test period-means-flat "the mean of a period removes a zero-mean ripple" -body {
    set means [measure::period_means [measure::read_wave $cases/ripple_step.dat] 0 10e-9 0.5e-6]
    format %.4f [lindex $means 1 3]
} -result 1.8000

test period-means-short "a window shorter than two periods fails" -body {
    measure::period_means [measure::read_wave $cases/ripple_step.dat] 1.0e-6 10e-9 1.015e-6
} -returnCodes error -match glob -result "*fewer than two periods*"

# overshoot above a target: 1.40 against 1.2 is 16.7 percent
test overshoot-known "peak of 1.40 V over 1.2 V" -body {
    set wave [measure::read_wave $cases/settle_above.dat]
    format %.2f [measure::overshoot_pct $wave 0 1.2]
} -result 16.67

test overshoot-from "a peak before the start time is not counted" -body {
    set wave [measure::read_wave $cases/settle_above.dat]
    format %.2f [measure::overshoot_pct $wave 1.2e-6 1.2]
} -result 8.33

test overshoot-below "a signal that stays under its target has none" -body {
    set wave [measure::read_wave $cases/settle_known.dat]
    format %.2f [measure::overshoot_pct $wave 0 2.5]
} -result 0.00

test overshoot-late "a start time after the waveform fails" -body {
    set wave [measure::read_wave $cases/settle_above.dat]
    measure::overshoot_pct $wave 1 1.2
} -returnCodes error -result {waveform ends before 1}

cleanupTests
