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

# device headroom: 3.3 + 1.0 - 4.9 on the high-side drain
test margin-drain "the high-side drain sets the margin" -body {
    format %.3f [runs::device_margin [runs::measurements [runs::slurp $cases/peaks_drain.log]]]
} -result -0.600

# 3.0 + 0.3 - 3.45 on the low-side gate, with the drain 0.2 V inside its limit
test margin-gate "the low-side gate sets the margin" -body {
    format %.3f [runs::device_margin [runs::measurements [runs::slurp $cases/peaks_gate.log]]]
} -result -0.150

test margin-no-supply "a run without its supply fails" -body {
    runs::device_margin [runs::measurements [runs::slurp $cases/peaks_no_supply.log]]
} -returnCodes error -result {the run gave no supply_v}

# run deck
test deck-text "header and cells follow the title, ROOT replaced" -body {
    set text [runs::deck_text /h/header.spice /h/cells.spice /proj [runs::slurp $cases/deck.sp]]
    lrange [split $text \n] 0 4
} -result {{morbuck test deck} {.include /h/header.spice} {.include /h/cells.spice} {} {.include /proj/spice/morbuck.spice}}

cleanupTests
