# ZCD trim search

namespace eval zcd_trim {
    variable codes 32
    variable step_ma 1.5
}

# Measure the coil current at low-side turn-off for one code. The command is a prefix that is
# called with the code (0 to 31) and returns one current in mA for each case it measures,
# negative for reverse current.
proc zcd_trim::measure {command code} {
    if {[catch {uplevel #0 [linsert $command end $code]} value]} {
        error "measurement at code $code failed: $value"
    }
    set value [string trim $value]
    if {$value eq ""} {
        error "measurement at code $code is missing"
    }
    foreach current $value {
        if {![string is double -strict $current]} {
            error "measurement at code $code is not a number: '$value'"
        }
    }
    return $value
}

# Centre of the spread of the cases, the figure that the search drives to zero
proc zcd_trim::centre {currents} {
    set sorted [lsort -real $currents]
    return [expr {([lindex $sorted 0] + [lindex $sorted end]) / 2.0}]
}

# Search TRIM[4:0] for the smallest worst-case current over the measured cases. Every current
# rises with the code, so the centre of their spread does too; the search brackets its zero and
# guesses each next code by interpolation. Returns the code and its currents.
proc zcd_trim::search {command} {
    variable codes
    variable step_ma
    set measured [dict create]
    set low -1
    set high $codes
    set code [expr {$codes / 2}]

    while {$high - $low > 1} {
        dict set measured $code [measure $command $code]
        set centre [centre [dict get $measured $code]]
        if {$centre < 0} {
            set low $code
        } else {
            set high $code
        }
        if {$high - $low <= 1} break

        # guess the next code inside the bracket
        if {$low >= 0 && $high < $codes} {
            set low_centre [centre [dict get $measured $low]]
            set high_centre [centre [dict get $measured $high]]
            set guess [expr {$low + ($high - $low) * (-$low_centre) / ($high_centre - $low_centre)}]
        } else {
            set guess [expr {$code - $centre / $step_ma}]
        }
        set code [expr {int(round($guess))}]
        if {$code <= $low} {
            set code [expr {$low + 1}]
        } elseif {$code >= $high} {
            set code [expr {$high - 1}]
        }
    }

    # keep the better end of the bracket
    set best ""
    foreach candidate [list $low $high] {
        if {![dict exists $measured $candidate]} continue
        set magnitude [worst [dict get $measured $candidate]]
        if {$best eq "" || $magnitude < $best_magnitude} {
            set best $candidate
            set best_magnitude $magnitude
        }
    }
    return [list $best [dict get $measured $best]]
}

# Largest magnitude among the currents of several cases
proc zcd_trim::worst {values} {
    if {[llength $values] == 0} {
        error "no values to judge"
    }
    set worst ""
    foreach value $values {
        if {![string is double -strict $value]} {
            error "value is not a number: '$value'"
        }
        set magnitude [expr {abs($value)}]
        if {$worst eq "" || $magnitude > $worst} {
            set worst $magnitude
        }
    }
    return $worst
}

# Format a code as the pins T4..T0
proc zcd_trim::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "code $code is outside 0 to 31"
    }
    return [format %05b $code]
}
