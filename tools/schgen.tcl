#!/usr/bin/env tclsh
# Schematic writer
#
# Writes an xschem schematic from a cell description. Every device pin gets a
# net label at its end, so the schematic needs no drawn wires. Usage:
#   tclsh tools/schgen.tcl xschem/src/CELL.tcl xschem/CELL.sch

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set symbol_path [list \
    $pdk_root/ihp-sg13g2/libs.tech/xschem/sg13g2_pr \
    /usr/local/share/xschem/xschem_library/devices \
    $pdk_root/ihp-sg13g2/libs.tech/xschem/sg13g2_stdcells]

set cell_name ""
set cell_ports {}
set devices {}
set notes {}

# read pin ends of a symbol
proc symbol_pins {symbol} {
    global symbol_path
    foreach dir $symbol_path {
        set file [file join $dir $symbol.sym]
        if {[file exists $file]} break
    }
    if {![file exists $file]} {error "symbol $symbol not found"}
    set fh [open $file]
    set pins {}
    foreach line [split [read $fh] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $line -> x1 y1 x2 y2 name]} {
            dict set pins $name [list [expr {round(($x1 + $x2) / 2.0)}] [expr {round(($y1 + $y2) / 2.0)}]]
        }
    }
    close $fh
    return $pins
}

# description commands
proc cell {name ports} {
    set ::cell_name $name
    set ::cell_ports $ports
}

proc device {name symbol nets params {note ""}} {
    lappend ::devices [list $name $symbol $nets $params $note]
}

# estimated wire load, a parasitic and not a design capacitor
proc wire {net farads {ground AGND}} {
    set name Cwire_[string map {/ _ . _} $net]
    lappend ::devices [list $name capa [list p $net m $ground] "value=$farads m=1" "estimated wire load"]
}

proc note {text} {
    lappend ::notes $text
}

lassign $argv source target
source $source
if {$cell_name eq ""} {error "$source names no cell"}

set out {}
lappend out "v {xschem version=3.4.5 file_version=1.2}"
lappend out "G {}"
lappend out "K {}"
lappend out "V {}"
lappend out "S {}"
lappend out "E {}"
lappend out "T {$cell_name (written by tools/schgen.tcl from xschem/src/$cell_name.tcl)} 0 -120 0 0 0.4 0.4 {}"

# place ports
set x 0
foreach port $cell_ports {
    lappend out "C {iopin.sym} $x -60 0 0 {name=p_$port lab=$port}"
    incr x 120
}

# place notes
set y -200
foreach text $notes {
    lappend out "T {[string map {\{ ( \} )} $text]} 0 $y 0 0 0.25 0.25 {}"
    incr y -30
}

# place devices on a grid, each pin ending in a label
set column 0
set row 0
foreach entry $devices {
    lassign $entry name symbol nets params note
    set x0 [expr {100 + $column * 420}]
    set y0 [expr {100 + $row * 160}]
    set pins [symbol_pins $symbol]
    if {$symbol eq "capa"} {
        set library devices
    } elseif {[string match sg13g2_*_* $symbol] && ![string match sg13_* $symbol]} {
        set library sg13g2_stdcells
    } else {
        set library sg13g2_pr
    }
    foreach {pin net} $nets {
        if {![dict exists $pins $pin]} {error "$name: symbol $symbol has no pin $pin"}
        lassign [dict get $pins $pin] dx dy
        set label lab_pin.sym
        lappend out "C {$label} [expr {$x0 + $dx}] [expr {$y0 + $dy}] 0 [expr {$dx < 0 ? 0 : 1}] {name=l_${name}_$pin sig_type=std_logic lab=$net}"
    }
    foreach pin [dict keys $pins] {
        if {![dict exists $nets $pin]} {error "$name: pin $pin of $symbol is not connected"}
    }
    lappend out "C {$library/$symbol.sym} $x0 $y0 0 0 {name=$name $params}"
    if {$note ne ""} {
        lappend out "T {[string map {\{ ( \} )} $note]} [expr {$x0 + 60}] [expr {$y0 + 40}] 0 0 0.2 0.2 {layer=8}"
    }
    incr column
    if {$column == 4} {
        set column 0
        incr row
    }
}

set fh [open $target w]
puts $fh [join $out \n]
close $fh
