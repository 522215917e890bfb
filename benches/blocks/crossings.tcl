#!/usr/bin/env tclsh
# Block testbenches at the crossing corners

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set config benches/blocks/crossings.toml
set corners {ss_cold_low ff_hot_low ff_wcs ss_bcs ss_bcs_cold}

# read the bench names of the configuration
set fh [open $config]
set benches [regexp -all -inline -line {^name = "([a-z_0-9]+_tb|[a-z_0-9]+)"$} [read $fh]]
close $fh
set names {}
foreach {match name} $benches {
    if {$name ni $corners} {lappend names $name}
}
if {[llength $names] == 0} {
    puts stderr "crossings: $config lists no testbench"
    exit 1
}

# run each testbench once at each crossing, one at a time
file mkdir build/crossings
set failed 0
foreach name $names {
    foreach corner $corners {
        set log build/crossings/$name.$corner.log
        puts "crossings: $name at $corner"
        set status [catch {exec signoff sim $config $name --corner $corner >& $log}]
        set fh [open $log]
        set text [read $fh]
        close $fh
        foreach line [split $text \n] {
            if {[string match "$name $corner:*" $line]} {puts "  $line"}
        }
        if {$status} {
            puts "  failed, see $log"
            incr failed
        }
    }
}
puts "crossings: [llength $names] testbenches at [llength $corners] corners, $failed runs failed"
exit [expr {$failed > 0}]
