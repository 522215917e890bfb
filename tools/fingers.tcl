# Finger merging of an extracted netlist

namespace eval fingers {}

# number and unit of a SPICE value such as 9.8u or 1.862p
proc fingers::value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number unit] || ![string is double -strict $number]} {
        error "value '$text' is not a number"
    }
    if {$unit eq ""} {return $number}
    return [expr {$number * [dict get $scales $unit]}]
}

# Join the transistors of an extracted subcircuit that share every terminal, model, width and length
# into one device with ng fingers. Source and drain may be swapped between fingers, as the generator
# alternates them.
proc fingers::merge {text} {
    set lines [split $text \n]
    if {[lsearch -regexp $lines {^\.subckt }] < 0} {error "no .subckt in the netlist"}
    set order {}
    set groups [dict create]
    set out {}
    foreach line $lines {
        if {![string match {X*} $line]} {
            lappend out $line
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 7} {error "transistor line too short: '$line'"}
        lassign $fields name drain gate source body model
        set parameters [dict create]
        foreach field [lrange $fields 6 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $field -> key value]} {error "bad parameter '$field' in $name"}
            dict set parameters $key $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $parameters $key]} {error "$name has no $key"}
        }
        set ad [value [dict get $parameters ad]]
        set as [value [dict get $parameters as]]
        set pd [value [dict get $parameters pd]]
        set ps [value [dict get $parameters ps]]
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain $as $ad $ps $pd] drain source ad as pd ps
        }
        set key [list $drain $gate $source $body $model [dict get $parameters w] [dict get $parameters l]]
        if {![dict exists $groups $key]} {
            lappend order $key
            set rest [dict remove $parameters w l ad as pd ps ng m]
            dict set groups $key [dict create count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0 rest $rest]
        }
        set group [dict get $groups $key]
        dict incr group count
        foreach {field number} [list ad $ad as $as pd $pd ps $ps] {
            dict set group $field [expr {[dict get $group $field] + $number}]
        }
        dict set groups $key $group
    }

    # one device per group, written ahead of the wiring capacitors
    set devices {}
    set index 0
    foreach key $order {
        lassign $key drain gate source body model width length
        set group [dict get $groups $key]
        set count [dict get $group count]
        set total [expr {[value $width] * $count}]
        set line [format "X%d %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
            $index $drain $gate $source $body $model [expr {$total * 1e6}] $length $count \
            [expr {[dict get $group ad] * 1e12}] [expr {[dict get $group as] * 1e12}] \
            [expr {[dict get $group pd] * 1e6}] [expr {[dict get $group ps] * 1e6}]]
        dict for {field value} [dict get $group rest] {append line " $field=$value"}
        lappend devices $line
        incr index
    }
    set at [expr {[lsearch -regexp $out {^\.subckt }] + 1}]
    return [join [linsert $out $at {*}$devices] \n]
}
