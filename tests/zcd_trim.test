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
            return [lrange $line 1 end]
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

test search-probes "the search measures at most four codes on a straight table, none twice" -body {
    set probes {}
    zcd_trim::search [list table_measure $cases/crossing_above.dat]
    list [expr {[llength $probes] <= 4}] [expr {[llength [lsort -unique $probes]] == [llength $probes]}]
} -result {1 1}

test search-probes-below "far from the mid code the search still measures at most four codes" -body {
    set probes {}
    zcd_trim::search [list table_measure $cases/crossing_below.dat]
    expr {[llength $probes] <= 4}
} -result 1

# worst of two output levels
test search-two-cases "the code balances the worse of two cases, not the first" -body {
    zcd_trim::search [list table_measure $cases/two_cases.dat]
} -result {17 {4.00 -3.20}}

test search-two-cases-swapped "the same cases in the other order give the same code" -body {
    zcd_trim::search [list table_measure $cases/two_cases_swapped.dat]
} -result {17 {-3.20 4.00}}

test centre-sign "the centre of a spread keeps its sign" -body {
    list [zcd_trim::centre {-5.0 1.0}] [zcd_trim::centre {1.0 -5.0}] [zcd_trim::centre {3.0}]
} -result {-2.0 -2.0 3.0}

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
test search-garbled-second "a garbled second case fails" -body {
    zcd_trim::measure {apply {{code} {return {1.5 x2}}}} 16
} -returnCodes error -match glob -result "*code 16 is not a number*"

test search-missing "a missing measurement fails" -body {
    zcd_trim::search [list table_measure $cases/missing.dat]
} -returnCodes error -match glob -result "*code 16 is missing*"

test search-garbled "a garbled measurement fails" -body {
    zcd_trim::search [list table_measure $cases/garbled.dat]
} -returnCodes error -match glob -result "*code 16 is not a number*"

test search-no-table "a measurement that cannot run fails" -body {
    zcd_trim::search [list table_measure $cases/no_such_table.dat]
} -returnCodes error -match glob -result "*code 16 failed*"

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
