#!/usr/bin/env tclsh
# Width logic bench in Icarus

namespace eval logic_bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable selfcheck_sources {rtl/width_select.sv model/morbuck_model.sv tests/logic/logic_selfcheck_tb.sv}
    variable reset_sources {rtl/width_select.sv tests/logic/reset_tb.sv}
}

# compile and run one testbench in the folder, keep its log there and return its output
proc logic_bench::simulate {name folder sources} {
    set program [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    puts "logic_bench: compiling $name"
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} output]} {
        error "$name does not compile:\n$output"
    }
    puts "logic_bench: running $name"
    set status [catch {exec vvp -n $program 2>@1} output]
    set fh [open $log w]
    puts $fh $output
    close $fh
    if {$status} {
        error "$name stopped with an error, see $log:\n[lrange [split $output \n] end-5 end]"
    }
    return $output
}

# Count the failed checks. The closing line must agree with the ok and FAIL lines above it,
# because a run that stops early prints no closing line.
proc logic_bench::failures {text} {
    set passed 0
    set failed 0
    set summary {}
    foreach line [split $text \n] {
        if {[string match "ok *" $line]} {
            incr passed
        } elseif {[string match "FAIL *" $line]} {
            incr failed
        } elseif {[regexp {^selfcheck done: (\d+) checks, (\d+) failed$} $line -> total reported]} {
            set summary [list $total $reported]
        }
    }
    if {$summary eq {}} {
        error "the self-checking run has no closing line"
    }
    lassign $summary total reported
    if {$total == 0} {
        error "the self-checking run made no checks"
    }
    if {$total != $passed + $failed || $reported != $failed} {
        error "the self-checking run printed $passed ok and $failed FAIL lines, but closed with $total checks and $reported failed"
    }
    return $failed
}

# count the output bits that the reset test saw unknown
proc logic_bench::unknown_outputs {text} {
    if {![regexp -line {^reset test done: (\d+) unknown output bits$} $text -> count]} {
        error "the reset test has no closing line"
    }
    set listed [regexp -all -line {^unknown output bit \d+$} $text]
    if {$listed != $count} {
        error "the reset test listed $listed unknown bits, but closed with $count"
    }
    return $count
}

# run both testbenches and print the figures
proc logic_bench::main {folder} {
    variable selfcheck_sources
    variable reset_sources
    variable root
    set log [simulate selfcheck $folder [lmap file $selfcheck_sources {file join $root $file}]]
    foreach line [split $log \n] {
        if {[string match "FAIL *" $line]} {
            puts $line
        }
    }
    set failed [failures $log]
    set unknown [unknown_outputs [simulate reset $folder [lmap file $reset_sources {file join $root $file}]]]
    puts "failures = $failed"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        puts stderr "logic_bench: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {logic_bench::main $env(SIGNOFF_DIR)} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
