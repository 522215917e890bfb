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

cleanupTests
