# Logic bench tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches logic_bench.tcl]
set cases [file join [file dirname [info script]] cases logic_bench]
set folder [file normalize [file join [file dirname [info script]] .. build tests logic_bench]]
file mkdir $folder

proc read_case {name} {
    global cases
    set fh [open [file join $cases $name]]
    set text [read $fh]
    close $fh
    return $text
}

# known answers
test failures-none "a clean run has no failures, model parameter lines aside" -body {
    logic_bench::failures [read_case selfcheck_pass.log]
} -result 0

test failures-two "two FAIL lines are two failures" -body {
    logic_bench::failures [read_case selfcheck_fail.log]
} -result 2

test unknown-none "a clean reset test has no unknown bits" -body {
    logic_bench::unknown_outputs [read_case reset_pass.log]
} -result 0

test unknown-two "two unknown bits are counted" -body {
    logic_bench::unknown_outputs [read_case reset_unknown.log]
} -result 2

# outputs that must fail
test failures-truncated "a run that stops before its closing line fails" -body {
    logic_bench::failures [read_case selfcheck_truncated.log]
} -returnCodes error -match glob -result "*no closing line*"

test failures-mismatch "a closing line that disagrees with the FAIL lines fails" -body {
    logic_bench::failures [read_case selfcheck_mismatch.log]
} -returnCodes error -match glob -result "*1 FAIL lines*0 failed*"

test failures-garbled "a garbled closing line fails" -body {
    logic_bench::failures [read_case selfcheck_garbled.log]
} -returnCodes error -match glob -result "*no closing line*"

test failures-empty "a run without checks fails" -body {
    logic_bench::failures [read_case selfcheck_empty.log]
} -returnCodes error -match glob -result "*no checks*"

test failures-missing "no output at all fails" -body {
    logic_bench::failures ""
} -returnCodes error -match glob -result "*no closing line*"

test unknown-truncated "a reset test without its closing line fails" -body {
    logic_bench::unknown_outputs [read_case reset_truncated.log]
} -returnCodes error -match glob -result "*no closing line*"

test unknown-mismatch "a count that disagrees with the listed bits fails" -body {
    logic_bench::unknown_outputs [read_case reset_mismatch.log]
} -returnCodes error -match glob -result "*listed 1*closed with 0*"

# Icarus runs that must fail
test simulate-compile "a testbench that does not compile fails" -body {
    logic_bench::simulate broken $folder [list $cases/broken_tb.sv]
} -returnCodes error -match glob -result "broken does not compile*"

test simulate-crash "a run that stops with an error fails" -body {
    logic_bench::simulate fatal $folder [list $cases/fatal_tb.sv]
} -returnCodes error -match glob -result "fatal stopped with an error*"

# whole bench with stand-in testbenches
test main-figures "the bench prints both figures" -setup {
    set saved $logic_bench::selfcheck_sources
    set logic_bench::selfcheck_sources {tests/cases/logic_bench/small_selfcheck_tb.sv}
} -body {
    logic_bench::main $folder
} -cleanup {
    set logic_bench::selfcheck_sources $saved
} -match glob -output "*FAIL second check*failures = 1\nunknown_outputs = 0\n"

test main-compile "the bench fails when the self-checking testbench does not compile" -setup {
    set saved $logic_bench::selfcheck_sources
    set logic_bench::selfcheck_sources {tests/cases/logic_bench/broken_tb.sv}
} -body {
    logic_bench::main $folder
} -cleanup {
    set logic_bench::selfcheck_sources $saved
} -returnCodes error -match glob -result "selfcheck does not compile*"

test main-no-folder "the command exits non-zero without SIGNOFF_DIR" -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set status [catch {exec tclsh [file join [file dirname [info script]] .. benches logic_bench.tcl] 2>@1} output]
    array set env $saved
    list $status [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

# report and set the exit status
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
