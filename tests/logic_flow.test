# Logic flow figure tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow logic_flow.tcl]
set cases [file join [file dirname [info script]] cases logic_flow]

# known answers
test figures-known "slacks, antennas, cells and area of a routed run" -body {
    set figures [logic_flow::read_figures $cases/figures_known.rpt]
    list [logic_flow::worst_slack $figures] [dict get $figures antenna] \
        [dict get $figures cells] [dict get $figures area]
} -result {{7.9948 0.0934} 0 301 5145.6}

test route-clean "an empty router report is a clean route" -body {
    logic_flow::route_violations $cases/route_clean.rpt
} -result 0

test route-two "two router violations" -body {
    logic_flow::route_violations $cases/route_two.rpt
} -result 2

test drc-clean "a report database without items" -body {
    logic_flow::drc_violations $cases/drc_clean.lyrdb
} -result 0

test drc-two "two DRC items" -body {
    logic_flow::drc_violations $cases/drc_two.lyrdb
} -result 2

# worst of the two corners, in both orders
test worst-slow-first "setup worst at slow, hold worst at fast, slow listed first" -body {
    logic_flow::worst_slack [logic_flow::read_figures $cases/figures_slow_first.rpt]
} -result {1.2500 -0.0200}

test worst-fast-first "the same corners with fast listed first" -body {
    logic_flow::worst_slack [logic_flow::read_figures $cases/figures_fast_first.rpt]
} -result {1.2500 -0.0200}

# reports that must fail
test figures-missing "a missing figures report fails" -body {
    logic_flow::read_figures $cases/no_such_report.rpt
} -returnCodes error -match glob -result "*is missing*"

test figures-garbled "a slack that is not a number fails" -body {
    logic_flow::read_figures $cases/figures_garbled.rpt
} -returnCodes error -match glob -result "*not a number*"

test figures-truncated "a cut-off line fails" -body {
    logic_flow::read_figures $cases/figures_truncated.rpt
} -returnCodes error -match glob -result "*garbled*"

test figures-no-antenna "a report without the antenna count fails" -body {
    logic_flow::read_figures $cases/figures_no_antenna.rpt
} -returnCodes error -match glob -result "*antenna is missing*"

test figures-one-corner "a report without the fast corner fails" -body {
    logic_flow::worst_slack [logic_flow::read_figures $cases/figures_one_corner.rpt]
} -returnCodes error -match glob -result "*corner fast is missing*"

test route-missing "a missing router report fails" -body {
    logic_flow::route_violations $cases/no_such_route.rpt
} -returnCodes error -match glob -result "*is missing*"

test route-garbled "a router report without violation entries fails" -body {
    logic_flow::route_violations $cases/route_garbled.rpt
} -returnCodes error -match glob -result "*not empty*"

test drc-missing "a missing DRC report fails" -body {
    logic_flow::drc_violations $cases/no_such_drc.lyrdb
} -returnCodes error -match glob -result "*is missing*"

test drc-truncated "a cut-off report database fails" -body {
    logic_flow::drc_violations $cases/drc_truncated.lyrdb
} -returnCodes error -match glob -result "*not a complete report database*"

# report and set the exit status
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
