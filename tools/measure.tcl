#!/usr/bin/env tclsh
# Waveform measurements

namespace eval measure {}

# read an ngspice wrdata file of one vector: time and value columns
proc measure::read_wave {file} {
    if {![file readable $file]} {
        error "waveform $file is missing"
    }
    set fh [open $file]
    set text [read $fh]
    close $fh
    set times {}
    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2} {
            error "$file line $line_number: expected time and value, got '$line'"
        }
        lassign $line time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "$file line $line_number: not a number in '$line'"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        error "waveform $file has fewer than two points"
    }
    return [list $times $values]
}

# time from start until the signal stays within band of final (band as a fraction),
# judged up to stop (default: the end of the waveform)
proc measure::settle_time {wave start final band {stop ""}} {
    lassign $wave times values
    if {$final == 0} {error "settling needs a non-zero final value"}
    if {$stop eq ""} {set stop [lindex $times end]}
    if {$stop > [lindex $times end] || $stop <= $start} {
        error "waveform does not cover $start to $stop"
    }
    set limit [expr {abs($final) * $band}]

    # find the last sample outside the band, and the value at stop
    set last_out $start
    set last_value {}
    foreach time $times value $values {
        if {$time < $start} continue
        if {$time > $stop} break
        set last_value $value
        if {abs($value - $final) > $limit} {
            set last_out $time
        }
    }
    if {$last_value eq "" || abs($last_value - $final) > $limit} {
        error "signal does not settle: value $last_value at $stop against $final within $limit"
    }
    return [expr {$last_out - $start}]
}

# mean of the signal over a window, trapezoidal
proc measure::mean {wave from to} {
    lassign $wave times values
    if {$to <= $from} {error "empty window $from to $to"}
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "waveform does not cover $from to $to"
    }
    set area 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set t0 [expr {max($previous_time, $from)}]
            set t1 [expr {min($time, $to)}]
            if {$t1 > $t0} {
                set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
                set v0 [expr {$previous_value + $slope * ($t0 - $previous_time)}]
                set v1 [expr {$previous_value + $slope * ($t1 - $previous_time)}]
                set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($to - $from)}]
}

# the mean of each whole period from start to stop, as a waveform stamped at the end of
# each period: a switching output without its ripple
proc measure::period_means {wave start period stop} {
    if {$period <= 0} {error "period must be positive"}
    set count [expr {int(floor(($stop - $start) / $period + 1e-9))}]
    if {$count < 2} {error "fewer than two periods from $start to $stop"}
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$start + $k * $period}]
        set to [expr {$from + $period}]
        lappend times $to
        lappend values [measure::mean $wave $from $to]
    }
    return [list $times $values]
}

# crossings of a threshold after a start time, each as {time rising} or {time falling},
# the time interpolated between the samples either side
proc measure::edges {wave threshold from} {
    lassign $wave times values
    if {[lindex $times end] <= $from} {error "waveform ends before $from"}
    set edges {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from} {
            set below_before [expr {$previous_value < $threshold}]
            set below_now [expr {$value < $threshold}]
            if {$below_before != $below_now} {
                set crossing [expr {$previous_time + ($threshold - $previous_value) /
                    ($value - $previous_value) * ($time - $previous_time)}]
                if {$crossing >= $from} {
                    lappend edges [list $crossing [expr {$below_now ? "falling" : "rising"}]]
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# value at a time, interpolated
proc measure::value_at {wave at} {
    lassign $wave times values
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "waveform does not cover $at"
    }
    set previous_time {}
    foreach time $times value $values {
        if {$time >= $at} {
            if {$previous_time eq "" || $time == $previous_time} {return $value}
            return [expr {$previous_value + ($value - $previous_value) * ($at - $previous_time) /
                ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [lindex $values end]
}

# overshoot of a signal above its target after a start time, in percent of the target;
# zero when the signal never exceeds the target
proc measure::overshoot_pct {wave from target} {
    lassign $wave times values
    if {$target <= 0} {error "overshoot needs a positive target"}
    if {[lindex $times end] <= $from} {error "waveform ends before $from"}
    set peak ""
    foreach time $times value $values {
        if {$time < $from} continue
        if {$peak eq "" || $value > $peak} {set peak $value}
    }
    return [expr {max(0.0, ($peak - $target) / $target * 100.0)}]
}

# command line: settle FILE START FINAL BAND NAME, prints NAME in us
if {[info exists argv0] && [file tail $argv0] eq "measure.tcl"} {
    set command [lindex $argv 0]
    switch -- $command {
        settle {
            lassign [lrange $argv 1 end] file start final band name
            set wave [measure::read_wave $file]
            puts [format "%s = %.4f" $name [expr {[measure::settle_time $wave $start $final $band] * 1e6}]]
        }
        default {
            puts stderr "usage: measure.tcl settle FILE START FINAL BAND NAME"
            exit 2
        }
    }
}
