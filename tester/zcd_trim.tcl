# ZCD trim search

namespace eval zcd_trim {
    variable codes 32
}

# Measure the coil current at low-side turn-off for one code. The command is a prefix that is
# called with the code (0 to 31) and returns the current in mA, negative for reverse current.
proc zcd_trim::measure {command code} {
    if {[catch {uplevel #0 [linsert $command end $code]} value]} {
        error "measurement at code $code failed: $value"
    }
    set value [string trim $value]
    if {$value eq ""} {
        error "measurement at code $code is missing"
    }
    if {![string is double -strict $value]} {
        error "measurement at code $code is not a number: '$value'"
    }
    return $value
}

# Search TRIM[4:0] for the current closest to zero. The current rises with the code, since a
# higher code trips the detector earlier. Returns the code and its current.
proc zcd_trim::search {command} {
    variable codes
    set measured [dict create]

    # binary search for the lowest code with no reverse current
    set low 0
    set high [expr {$codes - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        dict set measured $middle [measure $command $middle]
        if {[dict get $measured $middle] < 0} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    if {![dict exists $measured $low]} {
        dict set measured $low [measure $command $low]
    }

    # check the neighbour below it
    set best $low
    set below [expr {$low - 1}]
    if {$below >= 0} {
        if {![dict exists $measured $below]} {
            dict set measured $below [measure $command $below]
        }
        if {abs([dict get $measured $below]) < abs([dict get $measured $low])} {
            set best $below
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
