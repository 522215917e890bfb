# Converter and state change figures tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases post]

# run a post script on a case folder with run names and return its name = value figures
proc post_figures {script case args} {
    global root cases
    set env_saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $cases $case]
    try {
        set output [exec tclsh [file join $root benches post $script] {*}$args 2>@1]
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $env_saved
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance}
}

# settling 1.0 us after the pins with S1 first, 0.6 us with S0 first
test state-change-worst "the slower order is the worst, in either order of the runs" -body {
    set first [post_figures state_change.tcl state_change s1_first s0_first]
    set second [post_figures state_change.tcl state_change s0_first s1_first]
    list [near [dict get $first settling_s1_first_us] 1.0 0.02] \
        [near [dict get $first settling_s0_first_us] 0.6 0.02] \
        [near [dict get $first settling_us] 1.0 0.02] [near [dict get $second settling_us] 1.0 0.02]
} -result {1 1 1 1}

test state-change-one "one run gives its own settling" -body {
    set figures [post_figures state_change.tcl state_change s0_first]
    list [near [dict get $figures settling_us] 0.6 0.02] [dict exists $figures settling_s1_first_us]
} -result {1 0}

test state-change-missing "a run without its waveform fails" -body {
    post_figures state_change.tcl state_change s1_first other
} -returnCodes error -match glob -result {*other.dat is missing*}

test state-change-no-run "no run name fails" -body {
    post_figures state_change.tcl state_change
} -returnCodes error -match glob -result {*usage*}

# 1.2 V exact, 1.8 V 1% high, 2.5 V 1% low, start overshoot 5%
test converter-levels "each level from its own window, the worst error 1%" -body {
    set figures [post_figures converter.tcl converter start changes]
    list [near [dict get $figures vout_1v2_v] 1.2 1e-4] [near [dict get $figures vout_1v8_v] 1.818 1e-4] \
        [near [dict get $figures vout_2v5_v] 2.475 1e-4] [near [dict get $figures vout_error_pct] 1.0 0.01] \
        [near [dict get $figures startup_overshoot_pct] 5.0 0.01]
} -result {1 1 1 1 1}

# the output enters 2% of 1.8 V 0.28 us after the first change and 2% of 2.5 V 0.39 us after the second
test converter-settling "settling from each change, judged before the next" -body {
    set figures [post_figures converter.tcl converter start changes]
    list [near [dict get $figures settling_up_us] 0.28 0.02] [near [dict get $figures settling_top_us] 0.39 0.02]
} -result {1 1}

test converter-short "a change run that ends early fails" -body {
    post_figures converter.tcl converter_short start changes
} -returnCodes error -match glob -result {*does not cover*}

test converter-start-short "a start run that ends before its 3.7 to 4.0 us window fails" -body {
    post_figures converter.tcl converter_start_short start changes
} -returnCodes error -match glob -result {*does not cover*}

# start into no load: 5% over at 1.0 us, back at 1.2 V by 1.5 us; the band edge is crossed
# at 1.46 us, 1.41 us after the reset release
test start-no-load "time from the release until the period means stay within 2%, and the overshoot" -body {
    set figures [post_figures start_no_load.tcl start_no_load]
    list [near [dict get $figures startup_no_load_us] 1.41 0.02] \
        [near [dict get $figures overshoot_no_load_pct] 5.0 0.01] [near [dict get $figures vout_end_v] 1.2 1e-4]
} -result {1 1 1}

test start-no-load-high "an output still outside the band at the end of the run fails" -body {
    post_figures start_no_load.tcl start_no_load_high
} -returnCodes error -match glob -result {*does not settle*}

test start-no-load-missing "a folder without the waveform fails" -body {
    post_figures start_no_load.tcl converter
} -returnCodes error -match glob -result {*start_no_load.dat*}

cleanupTests
