#!/usr/bin/env tclsh
# Project test runner

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0
set misses {}

# count tcltest results from one test file
proc run_tcltest {file} {
    global passed failed
    puts "running $file"
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            puts "$file skipped $skip tests"
            incr failed $skip
        }
    } else {
        puts "$file gave no tcltest summary"
        incr failed
    }
}

# count the width_select testbench in Icarus
proc run_icarus {name sources} {
    global passed failed root
    puts "running $name in Icarus"
    file mkdir build/tests
    if {[catch {exec iverilog -g2012 -o build/tests/$name {*}$sources 2>@1} output]} {
        puts $output
        puts "$name does not compile"
        incr failed
        return
    }
    catch {exec vvp -n build/tests/$name 2>@1} output
    puts $output
    if {[regexp {(\d+) passed, (\d+) failed} $output -> pass fail]} {
        incr passed $pass
        incr failed $fail
    } else {
        puts "$name gave no summary"
        incr failed
    }
}

foreach file [lsort [glob -nocomplain tests/*.test]] {
    run_tcltest $file
}
run_icarus width_select_tb {rtl/width_select.sv tests/width_select_tb.sv}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
