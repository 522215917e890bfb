# Finger merging tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools fingers.tcl]
set cases [file join [file dirname [info script]] cases fingers]

proc read_case {name} {
    global cases
    set fh [open [file join $cases $name]]
    set text [read $fh]
    close $fh
    return $text
}

proc transistors {text} {
    lsearch -all -inline -regexp [split $text \n] {^X}
}

# three fingers, one with source and drain swapped
test merge-known "three parallel fingers become one device of ng 3, areas summed by side" -body {
    transistors [fingers::merge [read_case three_fingers.spice]]
} -result {{X0 VSS A Y VSS sg13_hv_nmos w=6u l=0.45u ng=3 ad=7p as=7p pd=20u ps=18u pre_layout=0} {X1 VDD A Y VDD sg13_hv_pmos w=5u l=0.4u ng=1 ad=1p as=1p pd=4u ps=4u pre_layout=0}}

test merge-keeps-wiring "wiring capacitors and the subcircuit lines stay" -body {
    set lines [split [fingers::merge [read_case three_fingers.spice]] \n]
    list [lindex $lines 1] [lsearch -inline $lines Cw0*] [lsearch -inline $lines .ends*]
} -result {{.subckt inv VDD VSS A Y} {Cw0 A Y 1.5e-15} {.ends inv}}

test merge-apart "other widths and other drains stay apart" -body {
    llength [transistors [fingers::merge [read_case other_width.spice]]]
} -result 3

test merge-garbled "a value that is not a number fails" -body {
    fingers::merge [read_case garbled.spice]
} -returnCodes error -result {value '1x' is not a number}

test merge-no-subckt "a netlist without a subcircuit fails" -body {
    fingers::merge [read_case no_subckt.spice]
} -returnCodes error -result {no .subckt in the netlist}

test value-scale "SPICE units scale the number" -body {
    list [format %.4g [fingers::value 9.8u]] [format %.4g [fingers::value 2p]] [fingers::value 3]
} -result {9.8e-06 2e-12 3}

cleanupTests
