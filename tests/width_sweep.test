# Width sweep figures tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases width_sweep]

# run the width sweep post script on a case folder and return its name = value figures
proc sweep_figures {case} {
    global root cases
    set env_saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $cases $case]
    try {
        set output [exec tclsh [file join $root benches post width_sweep.tcl] 2>@1]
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

proc near {value expected} {
    expr {abs($value - $expected) < 0.1}
}

# a narrowing and a widening, the larger VC step second
test sweep-narrow-widen "four to two segments and back: two changes, VC steps +30 and -80 mV" -body {
    set figures [sweep_figures narrow_widen]
    list [dict get $figures width_changes] [dict get $figures width_1_segments] \
        [dict get $figures width_2_segments] [near [dict get $figures vc_step_1_mv] 30] \
        [near [dict get $figures vc_step_2_mv] -80] [near [dict get $figures vc_step_max_mv] 80]
} -result {2 2 4 1 1 1}

# en1 and en3 rise 20 ps apart: one change, the larger VC step first
test sweep-one-to-four "one to four segments on one clock edge is one change, VC steps -60 and +20 mV" -body {
    set figures [sweep_figures one_to_four]
    list [dict get $figures width_changes] [dict get $figures width_1_segments] \
        [near [dict get $figures width_1_load_ma] 40] [near [dict get $figures vc_step_max_mv] 60]
} -result {1 4 1 1}

test sweep-missing "a missing VC waveform fails" -body {
    sweep_figures no_vc
} -returnCodes error -match glob -result {*vc.dat is missing*}

cleanupTests
