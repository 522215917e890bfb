#!/usr/bin/env tclsh
# Merge the fingers of an extracted netlist
#
# tclsh tools/merge_fingers.tcl IN OUT

source [file join [file dirname [info script]] fingers.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/merge_fingers.tcl IN OUT"
    exit 1
}
lassign $argv input output

# read, merge and write
set fh [open $input]
set text [read $fh]
close $fh
if {[catch {fingers::merge $text} merged]} {
    puts stderr "merge_fingers: $merged"
    exit 1
}
set fh [open $output w]
puts -nonewline $fh $merged
close $fh
set before [regexp -all -line {^X} $text]
set after [regexp -all -line {^X} $merged]
puts "merge_fingers: $before transistors into $after, written to $output"
