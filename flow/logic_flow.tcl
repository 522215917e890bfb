#!/usr/bin/env tclsh
# width_select through the stock flow

namespace eval logic_flow {
    variable here [file dirname [file normalize [info script]]]
    variable steps {synth floorplan place cts route finish}
}

# read a report that the flow must have written
proc logic_flow::read_report {file} {
    if {![file isfile $file]} {
        error "report $file is missing"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# count the detailed router's violations; an empty report is a clean route
proc logic_flow::route_violations {file} {
    set text [read_report $file]
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "route report $file holds no violation entries but is not empty"
    }
    return $count
}

# count the items of a KLayout report database
proc logic_flow::drc_violations {file} {
    set text [read_report $file]
    if {![regexp {<items>(.*)</items>|<items/>} $text -> items] || ![string match *</report-database>* $text]} {
        error "DRC report $file is not a complete report database"
    }
    return [regexp -all {<item>} $items]
}

# read the corner slacks, antenna count, cells and area written by figures.tcl
proc logic_flow::read_figures {file} {
    set figures [dict create corners {}]
    foreach line [split [read_report $file] \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^corner (\S+) setup (\S+) hold (\S+)$} $line -> corner setup hold]} {
            foreach value [list $setup $hold] {
                if {![string is double -strict $value]} {
                    error "slack $value of corner $corner in $file is not a number"
                }
            }
            if {[dict exists $figures corners $corner]} {
                error "corner $corner appears twice in $file"
            }
            dict set figures corners $corner [list $setup $hold]
        } elseif {[regexp {^(antenna|cells|area) (\S+)$} $line -> name value]
                  && [string is double -strict $value]} {
            dict set figures $name $value
        } else {
            error "line '$line' of $file is garbled"
        }
    }
    foreach name {antenna cells area} {
        if {![dict exists $figures $name]} {
            error "$name is missing from $file"
        }
    }
    return $figures
}

# pick the worst setup and hold slack over the slow and fast corners
proc logic_flow::worst_slack {figures} {
    set corners [dict get $figures corners]
    foreach corner {slow fast} {
        if {![dict exists $corners $corner]} {
            error "corner $corner is missing"
        }
    }
    set setup {}
    set hold {}
    dict for {corner slacks} $corners {
        lassign $slacks corner_setup corner_hold
        if {$setup eq "" || $corner_setup < $setup} {set setup $corner_setup}
        if {$hold eq "" || $corner_hold < $hold} {set hold $corner_hold}
    }
    return [list $setup $hold]
}

# CPU seconds of every child process reaped so far
proc logic_flow::child_cpu {} {
    set stat [read_report /proc/[pid]/stat]
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    set ticks [exec getconf CLK_TCK]
    return [expr {double([lindex $fields 13] + [lindex $fields 14]) / $ticks}]
}

# run one command into a log, failing with the log's tail
proc logic_flow::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set lines [split [string trim [read_report $log]] \n]
        puts [join [lrange $lines end-20 end] \n]
        error "[lindex $args 0] failed, see $log"
    }
}

proc logic_flow::main {work} {
    variable here
    variable steps
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    set flow_home $::env(FLOW_HOME)
    set start [clock milliseconds]

    # start from an empty work folder
    set work [file normalize $work]
    set orfs $work/orfs
    file delete -force $orfs
    file mkdir $orfs
    set make [list make -C $flow_home DESIGN_CONFIG=$here/config.mk WORK_HOME=$orfs NUM_CORES=1]
    set results $orfs/results/ihp-sg13g2/width_select/base
    set reports $orfs/reports/ihp-sg13g2/width_select/base

    # run the flow step by step
    foreach step $steps {
        puts "logic_flow: $step"
        flush stdout
        run $work/$step.log {*}$make $step
    }

    # check the layout against the kit's minimal rules
    # The global density rules are left out because they judge a whole chip after its fill,
    # and a 150 um block without fill misses every one of them.
    puts "logic_flow: drc"
    flush stdout
    run $work/drc.log klayout -zz -rd in_gds=$results/6_final.gds \
        -rd report_file=$work/drc.lyrdb -rd densityRules=false \
        -r $flow_home/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc

    # time both corners and check antennas on the routed block
    puts "logic_flow: figures"
    flush stdout
    file delete -force $work/figures.rpt
    run $work/figures.log {*}$make run RUN_SCRIPT=$here/figures.tcl \
        RUN_LOG_NAME_STEM=figures FIGURES_FILE=$work/figures.rpt

    # sum the violations and pick the worst slacks
    set route [route_violations $reports/5_route_drc.rpt]
    set drc [drc_violations $work/drc.lyrdb]
    set figures [read_figures $work/figures.rpt]
    set antenna [dict get $figures antenna]
    lassign [worst_slack $figures] setup hold

    puts "route_violations = $route"
    puts "drc_violations = $drc"
    puts "antenna_violations = $antenna"
    puts "violations = [expr {$route + $drc + $antenna}]"
    dict for {corner slacks} [dict get $figures corners] {
        puts "setup_slack_${corner}_ns = [lindex $slacks 0]"
        puts "hold_slack_${corner}_ns = [lindex $slacks 1]"
    }
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "cells = [dict get $figures cells]"
    puts "area_um2 = [dict get $figures area]"
    puts [format "cpu_s = %.1f" [child_cpu]]
    puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# run from the command line: the work folder, or else $SIGNOFF_DIR
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set work [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: logic_flow.tcl ?work folder? (default \$SIGNOFF_DIR)"
        exit 2
    }
    if {[catch {logic_flow::main $work} message]} {
        puts stderr "logic_flow: $message"
        exit 1
    }
}
