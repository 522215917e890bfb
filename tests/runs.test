# Whole-circuit run helpers tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools runs.tcl]
set cases [file join [file dirname [info script]] cases runs]

# measurements read from a log
test measure-known "reads every name = value line of a log" -body {
    set table [runs::measurements [runs::slurp $cases/good.log]]
    list [dict get $table hs_vgs_peak_v] [dict get $table efficiency_pct] [dict size $table]
} -result {3.316703e+00 7.500000e+01 4}

test measure-garbled "a value that is not a number fails" -body {
    runs::measurements [runs::slurp $cases/garbled.log]
} -returnCodes error -match glob -result {measurement hs_vgs_peak_v is not a number*}

test measure-missing "a missing log fails" -body {
    runs::slurp $cases/absent.log
} -returnCodes error -match glob -result {*is missing}

# failed runs
test failures-aborted "an aborted transient is a failure" -body {
    llength [runs::failures [runs::slurp $cases/aborted.log]]
} -result 2

test failures-clean "a clean log has none" -body {
    runs::failures [runs::slurp $cases/good.log]
} -result {}

test failures-op-stepped "gmin steps that give way to source stepping are no failure" -body {
    runs::failures [runs::slurp $cases/op_stepped.log]
} -result {}

test failures-op-failed "an operating point that no method finds is a failure" -body {
    llength [runs::failures [runs::slurp $cases/op_failed.log]]
} -result 2

# analysis time
test seconds-known "CPU seconds of the transient" -body {
    runs::analysis_seconds [runs::slurp $cases/good.log]
} -result 825.5

test seconds-missing "a log without the analysis time fails" -body {
    runs::analysis_seconds [runs::slurp $cases/no_time.log]
} -returnCodes error -result {log gives no analysis time}

# stop time of the transient
test stop-known "stop time in seconds" -body {
    expr {[runs::stop_time [runs::slurp $cases/deck.sp]] * 1e6}
} -result 2.5

test stop-missing "a deck without tran fails" -body {
    runs::stop_time [runs::slurp $cases/no_tran.sp]
} -returnCodes error -result {testbench has no tran line with a stop time}

# worst over runs, both orders
test largest-first "larger value in the first run" -body {
    set a [runs::measurements [runs::slurp $cases/slower.log]]
    set b [runs::measurements [runs::slurp $cases/good.log]]
    list [runs::largest [list $a $b] hs_vgs_peak_v] [runs::largest [list $a $b] pvin_ring_v]
} -result {3.500000e+00 1.250000e-01}

test largest-second "larger value in the second run" -body {
    set a [runs::measurements [runs::slurp $cases/good.log]]
    set b [runs::measurements [runs::slurp $cases/slower.log]]
    list [runs::largest [list $a $b] hs_vgs_peak_v] [runs::largest [list $a $b] pvin_ring_v]
} -result {3.500000e+00 1.250000e-01}

test largest-absent "a run without the figure fails" -body {
    set a [runs::measurements [runs::slurp $cases/good.log]]
    runs::largest [list $a [dict create]] hs_vgs_peak_v
} -returnCodes error -result {a run gave no hs_vgs_peak_v}

# smallest over runs, both orders
test smallest-first "smaller value in the first run" -body {
    set a [runs::measurements [runs::slurp $cases/good.log]]
    set b [runs::measurements [runs::slurp $cases/slower.log]]
    list [runs::smallest [list $a $b] hs_vgs_peak_v] [runs::smallest [list $a $b] pvin_ring_v]
} -result {3.316703e+00 9.000000e-02}

test smallest-second "smaller value in the second run" -body {
    set a [runs::measurements [runs::slurp $cases/slower.log]]
    set b [runs::measurements [runs::slurp $cases/good.log]]
    list [runs::smallest [list $a $b] hs_vgs_peak_v] [runs::smallest [list $a $b] pvin_ring_v]
} -result {3.316703e+00 9.000000e-02}

# margin to the device-peak limits
proc peak_table {hs_vds ls_vds hs_vgs ls_vgs ring} {
    dict create hs_vds_peak_v $hs_vds ls_vds_peak_v $ls_vds hs_vgs_peak_v $hs_vgs \
        ls_vgs_peak_v $ls_vgs pvin_ring_v $ring
}

test margin-vds "a high-side VDS of 4.6 V at 3.3 V leaves -0.3 V" -body {
    format %.3f [runs::device_margin [peak_table 4.6 3.4 3.3 3.4 0.1] 3.3]
} -result -0.300

test margin-vds-low-side "the larger VDS counts, whichever device has it" -body {
    list [format %.3f [runs::device_margin [peak_table 3.4 4.5 3.0 3.0 0.1] 3.3]] \
         [format %.3f [runs::device_margin [peak_table 4.5 3.4 3.0 3.0 0.1] 3.3]]
} -result {-0.200 -0.200}

test margin-vgs "a low-side VGS of 3.8 V at 3.6 V leaves 0.1 V" -body {
    list [format %.3f [runs::device_margin [peak_table 4.0 3.6 3.6 3.8 0.1] 3.6]] \
         [format %.3f [runs::device_margin [peak_table 4.0 3.6 3.8 3.6 0.1] 3.6]]
} -result {0.100 0.100}

test margin-ring "ringing of 0.35 V leaves -0.05 V" -body {
    format %.3f [runs::device_margin [peak_table 3.5 3.4 3.3 3.3 0.35] 3.3]
} -result -0.050

test margin-missing "a missing peak fails" -body {
    runs::device_margin [dict remove [peak_table 3.5 3.4 3.3 3.3 0.1] ls_vgs_peak_v] 3.3
} -returnCodes error -result {no ls_vgs_peak_v among the peaks}

test margin-garbled "a supply that is not a number fails" -body {
    runs::device_margin [peak_table 3.5 3.4 3.3 3.3 0.1] 3.3V
} -returnCodes error -result {supply '3.3V' is not a number}

# run deck
test deck-text "header and cells follow the title, ROOT replaced" -body {
    set text [runs::deck_text /h/header.spice /h/cells.spice /proj [runs::slurp $cases/deck.sp]]
    lrange [split $text \n] 0 4
} -result {{morbuck test deck} {.include /h/header.spice} {.include /h/cells.spice} {} {.include /proj/spice/morbuck.spice}}

cleanupTests
