# ZCD trim procedure tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tester zcd_trim.tcl]
set cases [file join [file dirname [info script]] cases zcd_trim]

# tester stand-in: look the code up in a table of measured currents
proc table_measure {file code} {
    global probes
    lappend probes $code
    set fh [open $file]
    set lines [split [read $fh] \n]
    close $fh
    foreach line $lines {
        if {[string match #* $line] || [llength $line] < 2} continue
        if {[lindex $line 0] == $code} {
            return [lindex $line 1]
        }
    }
    return ""
}

proc read_values {file} {
    set fh [open $file]
    set values [split [string trim [read $fh]] \n]
    close $fh
    return $values
}

# known answers
test search-above "zero crossing between 18 and 19, 19 is closer" -body {
    zcd_trim::search [list table_measure $cases/crossing_above.dat]
} -result {19 0.60}

test search-below "zero crossing between 7 and 8, the neighbour 7 is closer" -body {
    zcd_trim::search [list table_measure $cases/crossing_below.dat]
} -result {7 -0.50}

test search-end "reverse current at every code ends at the top code" -body {
    zcd_trim::search [list table_measure $cases/all_reverse.dat]
} -result {31 -18.00}

test search-probes "the search measures at most seven codes" -body {
    set probes {}
    zcd_trim::search [list table_measure $cases/crossing_above.dat]
    expr {[llength [lsort -unique $probes]] <= 7}
} -result 1

test bits-mid "mid code on the pins" -body {
    zcd_trim::bits 16
} -result 10000

# worst of several cases, in both orders
test worst-middle "negative value in the middle" -body {
    zcd_trim::worst [read_values $cases/worst_negative_middle.dat]
} -result 12.25

test worst-middle-reversed "same values reversed" -body {
    zcd_trim::worst [read_values $cases/worst_negative_middle_reversed.dat]
} -result 12.25

test worst-last "largest value last" -body {
    zcd_trim::worst [read_values $cases/worst_positive_last.dat]
} -result 9.5

test worst-first "largest value first" -body {
    zcd_trim::worst [read_values $cases/worst_positive_first.dat]
} -result 9.5

# inputs that must fail
test search-missing "a missing measurement fails" -body {
    zcd_trim::search [list table_measure $cases/missing.dat]
} -returnCodes error -match glob -result "*code 15 is missing*"

test search-garbled "a garbled measurement fails" -body {
    zcd_trim::search [list table_measure $cases/garbled.dat]
} -returnCodes error -match glob -result "*code 15 is not a number*"

test search-no-table "a measurement that cannot run fails" -body {
    zcd_trim::search [list table_measure $cases/no_such_table.dat]
} -returnCodes error -match glob -result "*code 15 failed*"

test worst-empty "no values fails" -body {
    zcd_trim::worst {}
} -returnCodes error -match glob -result "*no values*"

test worst-garbled "a garbled value fails" -body {
    zcd_trim::worst {3.5 12,25}
} -returnCodes error -match glob -result "*not a number*"

test bits-range "a code above 31 fails" -body {
    zcd_trim::bits 32
} -returnCodes error -match glob -result "*outside*"

# report and set the exit status
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
