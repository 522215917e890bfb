#!/usr/bin/env tclsh
# Whole-circuit runs side by side

namespace eval runs {}

# read a whole file
proc runs::slurp {file} {
    if {![file readable $file]} {error "file $file is missing"}
    set fh [open $file]
    set text [read $fh]
    close $fh
    return $text
}

# run deck: the sign-off header and cells ahead of the testbench body
proc runs::deck_text {header netlist root body} {
    set lines [split $body \n]
    set title [lindex $lines 0]
    if {[string trim $title] eq ""} {error "testbench has no title line"}
    set rest [join [lrange $lines 1 end] \n]
    return "$title\n.include $header\n.include $netlist\n[string map [list {$ROOT} $root] $rest]"
}

# simulated time of the deck's transient, in seconds
proc runs::stop_time {body} {
    if {![regexp -line {^\s*tran\s+\S+\s+([0-9.]+)([munp]?)\s*$} $body -> number suffix]} {
        error "testbench has no tran line with a stop time"
    }
    set scale [dict get {m 1e-3 u 1e-6 n 1e-9 p 1e-12 {} 1.0} $suffix]
    return [expr {$number * $scale}]
}

# name = value lines that ngspice prints for measurements and print commands
proc runs::measurements {text} {
    set table [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "measurement $name is not a number: '[string trim $line]'"
        }
        dict set table $name $value
    }
    return $table
}

# lines of an ngspice log that void the run
proc runs::failures {text} {
    set found {}
    foreach line [split $text \n] {
        # a homotopy step of the operating point that gave way to the next one
        if {[regexp {^\s*Warning: (Dynamic gmin|True gmin|gmin|source) stepping failed\s*$} $line]} {
            continue
        }
        if {[regexp {^\s*Error|aborted|Timestep too small|failed} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# CPU seconds of the transient from an ngspice log
proc runs::analysis_seconds {text} {
    set seconds ""
    foreach line [split $text \n] {
        regexp {Total analysis time \(seconds\) = ([0-9.]+)} $line -> seconds
    }
    if {$seconds eq ""} {error "log gives no analysis time"}
    return $seconds
}

# the largest or smallest value of one figure over the runs' tables
proc runs::extreme {tables name compare} {
    if {[llength $tables] == 0} {error "no runs to compare"}
    set found ""
    foreach table $tables {
        if {![dict exists $table $name]} {error "a run gave no $name"}
        set value [dict get $table $name]
        if {$found eq "" || [expr [list $value $compare $found]]} {set found $value}
    }
    return $found
}

proc runs::largest {tables name} {
    return [runs::extreme $tables $name >]
}

proc runs::smallest {tables name} {
    return [runs::extreme $tables $name <]
}

# smallest margin to the device-peak limits of a corner: |VDS| within the supply plus 1.0 V,
# |VGS| within the supply plus 0.3 V and PVIN ringing within 0.3 V
proc runs::device_margin {peaks vdd} {
    if {![string is double -strict $vdd]} {error "supply '$vdd' is not a number"}
    foreach name {hs_vds_peak_v ls_vds_peak_v hs_vgs_peak_v ls_vgs_peak_v pvin_ring_v} {
        if {![dict exists $peaks $name]} {error "no $name among the peaks"}
        set $name [dict get $peaks $name]
    }
    return [expr {min($vdd + 1.0 - max($hs_vds_peak_v, $ls_vds_peak_v),
                      $vdd + 0.3 - max($hs_vgs_peak_v, $ls_vgs_peak_v),
                      0.3 - $pvin_ring_v)}]
}
