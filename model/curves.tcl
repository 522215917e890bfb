#!/usr/bin/env tclsh
# Model records over load and start-up
#
# tclsh model/curves.tcl PARAMS OUT
# PARAMS is the model bench's folder of a sign-off run, with one folder a corner holding
# model_params.txt. OUT receives sweep_<corner>_<state>.txt and start_<corner>_<state>.txt.

set root [file normalize [file join [file dirname [info script]] ..]]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh model/curves.tcl PARAMS OUT"
    exit 1
}
lassign $argv params_root out
file mkdir $out

# supplies of each corner
set supplies {tt {3.3 1.2} ss_hot {3.0 1.08} ss_cold {3.0 1.08} ff_cold {3.6 1.32}}
set states {1v2 0 1v8 1 2v5 3}

# read NAME VALUE lines into plusargs
proc plusargs_of {file} {
    set fh [open $file]
    set lines [split [read $fh] \n]
    close $fh
    set args {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$file: cannot read '$line'"
        }
        lappend args "+[lindex $line 0]=[lindex $line 1]"
        if {[lindex $line 0] eq "TRIM"} {
            lappend args "+trim=[expr {int(round([lindex $line 1]))}]"
        }
    }
    if {[llength $args] == 0} {error "$file holds no parameters"}
    return $args
}

# build the model once
set binary [file join $out curves.vvp]
exec iverilog -g2012 -o $binary [file join $root rtl width_select.sv] \
    [file join $root model morbuck_model.sv] [file join $root model curves_tb.sv]

set done 0
dict for {corner supply} $supplies {
    set file [file join $params_root $corner model_params.txt]
    if {![file exists $file]} {
        puts stderr "curves: $file is missing"
        exit 1
    }
    set plusargs [plusargs_of $file]
    lassign $supply vin vcore
    dict for {name code} $states {
        puts "curves: $corner $name"
        set log [exec vvp -n $binary {*}$plusargs +vin=$vin +vcore=$vcore +state=$code]
        set sweep [open [file join $out sweep_${corner}_$name.txt] w]
        set start [open [file join $out start_${corner}_$name.txt] w]
        puts $sweep "# direction load_ma efficiency_pct vout_v segments dcm_fraction dcm_setting"
        puts $start "# time_us vout_v coil_a segments"
        set points 0
        foreach line [split $log \n] {
            switch -- [lindex $line 0] {
                sweep { puts $sweep [lrange $line 1 end]; incr points }
                start { puts $start [lrange $line 1 end] }
                width_changes { puts "curves: $corner $name width changes [lindex $line 1]" }
            }
        }
        close $sweep
        close $start
        if {$points == 0} {
            puts stderr "curves: the model printed no sweep at $corner $name"
            exit 1
        }
        incr done
    }
}
puts "curves: $done records in $out"
