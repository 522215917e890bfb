#!/usr/bin/env tclsh
# Whole-circuit testbenches side by side
#
# tclsh benches/parallel.tcl POST DECK ...
# Each deck is a plain testbench with $ROOT; every one runs in its own ngspice
# with one thread, then the Tcl script POST reads the waveforms they wrote. POST gets
# the run names (each deck's file name without .sp) as its arguments.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools runs.tcl]

# check the sign-off environment
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "parallel: $name is not set"
        exit 1
    }
}
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh benches/parallel.tcl POST DECK ..."
    exit 1
}
set post [lindex $argv 0]
set decks [lrange $argv 1 end]
set folder $env(SIGNOFF_DIR)

# write the run decks
set names {}
foreach deck $decks {
    set name [file rootname [file tail $deck]]
    set body [runs::slurp [file join $root $deck]]
    dict set stops $name [runs::stop_time $body]
    set fh [open [file join $folder $name.sp] w]
    puts $fh [runs::deck_text $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $body]
    close $fh
    lappend names $name
}

# start every run, each stopped after 89 minutes so none outlives the testbench
puts "starting [join $names {, }]"
set script ""
foreach name $names {
    append script "(timeout 5340 ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.rc) &\n"
}
append script "wait\n"
exec sh -c "cd [list $folder]\n$script"

# check each run and collect its measurements
set tables {}
set failed 0
foreach name $names {
    set log [runs::slurp [file join $folder $name.log]]
    set code [string trim [runs::slurp [file join $folder $name.rc]]]
    set problems [runs::failures $log]
    if {$code ne "0" || [llength $problems] > 0} {
        puts "run $name failed (exit $code): [join [lrange $problems 0 2] {; }]"
        set failed 1
        continue
    }
    set table [runs::measurements $log]
    lappend tables $table
    set seconds [runs::analysis_seconds $log]
    puts [format "%s_cpu_s_per_us = %.0f" $name [expr {$seconds / ([dict get $stops $name] * 1e6)}]]
    dict for {figure value} $table {
        puts "${name}_$figure = $value"
    }
}
if {$failed} {exit 1}

# device peaks and supply ringing, worst over the runs
foreach figure {hs_vgs_peak_v hs_vds_peak_v ls_vgs_peak_v ls_vds_peak_v pvin_ring_v} {
    dict set peaks $figure [runs::largest $tables $figure]
    puts [format "%s = %.4f" $figure [dict get $peaks $figure]]
}

# Peak coil current, and the peak reverse current as a magnitude, worst over the runs. A
# testbench whose runs print one of them must print it in every run.
set first [lindex $tables 0]
if {[dict exists $first coil_peak_ma]} {
    puts [format "coil_peak_ma = %.2f" [runs::largest $tables coil_peak_ma]]
}
if {[dict exists $first reverse_coil_ma]} {
    set lowest [runs::smallest $tables reverse_coil_ma]
    puts [format "coil_reverse_ma = %.2f" [expr {max(0.0, -$lowest)}]]
}

# smallest margin to the device-peak limits, which follow the corner's supply
puts [format "device_margin_v = %.4f" [runs::device_margin $peaks $env(SIGNOFF_VDD)]]

# figures from the waveforms
if {[catch {exec tclsh [file join $root $post] {*}$names 2>@1} output]} {
    puts $output
    puts "post script failed"
    exit 1
}
puts $output
