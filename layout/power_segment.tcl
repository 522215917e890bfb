# power_segment layout

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/power_segment.tcl
# It writes build/layout/power_segment.gds and .mag.

set out build/layout
file mkdir $out
cd $out

# start from an empty cell, since load would read a view left by an earlier run
file delete -force power_segment.mag
units microns
snap internal
load power_segment -quiet
box 0 0 0 0

# geometry helpers
proc q {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# place one kit device with Magic's generator
proc device {name type w nf x y} {
    global devices
    set l [expr {$type eq "sg13_hv_nmos" ? 0.45 : 0.4}]
    set pitch [expr {$type eq "sg13_hv_nmos" ? 0.83 : 0.78}]
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 0
    select cell $name
    set bounds [box values]
    select clear
    set cx [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set cy [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    dict set devices $name [dict create cx $cx cy $cy w $w nf $nf pitch $pitch bounds $bounds]
}

proc field {name key} {
    global devices
    return [dict get $devices $name $key]
}

# x of source and drain column k (drain columns are even)
proc column {name k} {
    return [expr {[field $name cx] + ($k - [field $name nf] / 2.0) * [field $name pitch]}]
}

# join the source (S) or drain (D) columns with a metal3 strap between fractions of the finger
proc strap {name which from to} {
    set nf [field $name nf]
    set half [expr {[field $name w] / 2.0 - 0.25}]
    set cy [field $name cy]
    set y1 [expr {$cy - $half + $from * 2 * $half}]
    set y2 [expr {$cy - $half + $to * 2 * $half}]
    set first [expr {$which eq "D" ? 0 : 1}]
    set columns {}
    for {set k $first} {$k <= $nf} {incr k 2} {lappend columns [column $name $k]}
    rect metal3 [expr {[lindex $columns 0] - 0.15}] $y1 [expr {[lindex $columns end] + 0.15}] $y2
    foreach x $columns {rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2}
    return [list [lindex $columns 0] [lindex $columns end] $y1 $y2]
}

# join the gate contacts on one side with a metal2 bar that runs out to the right
proc gatebar {name side {reach 1.0}} {
    set w [field $name w]
    set nf [field $name nf]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set cy [field $name cy]
    set inner [expr {$cy + $sign * ($w / 2.0 + 0.19)}]
    set outer [expr {$cy + $sign * ($w / 2.0 + 0.43)}]
    set left [expr {[column $name 0] + 0.25}]
    set right [expr {[column $name $nf] + $reach}]
    rect metal2 $left [expr {min($inner, $outer)}] $right [expr {max($inner, $outer)}]
    return [list $right [expr {($inner + $outer) / 2.0}]]
}

# stacked vias on one spot, from metal $low up to metal $high
proc stack {x y low high} {
    set vias {via1 via2 via3 via4}
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# a metal4 riser from a terminal on metal $low to the metal5 trunk of its net
proc riser {x y low trunk} {
    global trunks reach
    set ty [dict get $trunks $trunk]
    dict lappend reach $trunk $x
    stack $x $y $low 4
    rect metal4 [expr {$x - 0.15}] [expr {min($y, $ty)}] [expr {$x + 0.15}] [expr {max($y, $ty)}]
    stack $x $ty 4 5
}

# tap ring of diffusion, contacts and metal1
proc ring {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "hvpsubdiff" : "hvnsubdiff"}]
    set contact [expr {$kind eq "p" ? "hvpsubdiffcont" : "hvnsubdiffcont"}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.36}] $x1 [expr {$y2 - 0.36}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.36}] $y2 [expr {$x2 - 0.36}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
    }
    set m 0.1
    foreach {a b c d} [list [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y1 + 0.26}] \
                           [expr {$x1 + 0.1}] [expr {$y2 - 0.26}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] \
                           [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x1 + 0.26}] [expr {$y2 - 0.1}] \
                           [expr {$x2 - 0.26}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]] {
        rect $contact $a $b $c $d
    }
    foreach {a b c d} [list $x1 [expr {$y1 + 0.05}] $x2 [expr {$y1 + 0.31}] \
                           $x1 [expr {$y2 - 0.31}] $x2 [expr {$y2 - 0.05}] \
                           [expr {$x1 + 0.05}] $y1 [expr {$x1 + 0.31}] $y2 \
                           [expr {$x2 - 0.31}] $y1 [expr {$x2 - 0.05}] $y2] {
        rect metal1 $a $b $c $d
    }
}

# ring around a device or a group, $gap outside the devices' bounds
proc ring_around {kind names gap} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach name $names {
        lassign [field $name bounds] a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    set box [list [expr {$x1 - $gap - 0.36}] [expr {$y1 - $gap - 0.36}] [expr {$x2 + $gap + 0.36}] [expr {$y2 + $gap + 0.36}]]
    ring $kind {*}$box
    if {$kind eq "n"} {
        lassign $box a b c d
        rect nwell [expr {$a - 0.7}] [expr {$b - 0.7}] [expr {$c + 0.7}] [expr {$d + 0.7}]
    }
    return $box
}

# power row: high side in four blocks of 25 fingers, low side in four of 10, interleaved
set devices [dict create]
set strap_pvin {-4.38 -2.565}
set strap_lx_low {-2.065 -0.25}
set strap_pgnd {0.25 2.065}
set strap_lx_high {2.565 4.38}
set x 0.0
set power {}
for {set i 0} {$i < 4} {incr i} {
    device MHS$i sg13_hv_pmos 9.8 25 [expr {$x + 1.56}] -5.52
    set ring [ring_around n MHS$i 0.6]
    dict set power MHS$i $ring
    set x [expr {[lindex $ring 2] + 0.6 + 2.5}]
    device MLS$i sg13_hv_nmos 9.0 10 [expr {$x + 0.96}] -4.87
    set ring [ring_around p MLS$i 0.6]
    dict set power MLS$i $ring
    set x [expr {[lindex $ring 2] + 2.5}]
}
set row_right $x
set row_left -6.0

# source and drain straps across the row
foreach strap [list $strap_pvin $strap_lx_low $strap_pgnd $strap_lx_high] {
    rect metal3 $row_left [lindex $strap 0] [expr {$row_right - 2.0}] [lindex $strap 1]
}
proc column_vias {name which y1 y2} {
    set first [expr {$which eq "D" ? 0 : 1}]
    for {set k $first} {$k <= [field $name nf]} {incr k 2} {
        set x [column $name $k]
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}
for {set i 0} {$i < 4} {incr i} {
    column_vias MHS$i S {*}$strap_pvin
    column_vias MHS$i D {*}$strap_lx_low
    column_vias MHS$i D {*}$strap_lx_high
    column_vias MLS$i S {*}$strap_pgnd
    column_vias MLS$i D {*}$strap_lx_low
    column_vias MLS$i D {*}$strap_lx_high
}

# tie each ring to its strap where the strap crosses the ring's sides
dict for {name ring} $power {
    lassign $ring x1 y1 x2 y2
    set strap [expr {[string match MHS* $name] ? $strap_pvin : $strap_pgnd}]
    set y [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
    foreach xs [list [expr {$x1 + 0.18}] [expr {$x2 - 0.18}]] {
        foreach dy {-0.65 0.0 0.65} {stack $xs [expr {$y + $dy}] 1 3}
    }
}

# metal5 trunks of the two driver channels
set trunks [dict create]
set reach [dict create]
set high_nets {hs_gate PVIN PGND HS_ON EN hs_1 HG_stack hs_2 hs_3 hs_4}
set low_nets {ls_gate PVIN_low PGND_low LS_ON EN_low ls_1 LG_stack ls_2 ls_3}
set index 0
foreach net $high_nets {
    dict set trunks $net [expr {8.0 + $index}]
    incr index
}
set index 0
foreach net $low_nets {
    dict set trunks $net [expr {-8.0 - $index}]
    incr index
}

# supplies and enable between the channels, and the two LX straps joined
proc column_riser {x strap net} {
    riser $x [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}] 3 $net
}
column_riser -5.0 $strap_pvin PVIN
column_riser -5.0 $strap_pvin PVIN_low
column_riser -4.0 $strap_pgnd PGND
column_riser -4.0 $strap_pgnd PGND_low
stack -3.0 -1.0 3 4
stack -3.0 3.5 3 4
rect metal4 -3.15 -1.0 -2.85 3.5
stack -2.0 [dict get $trunks EN] 4 5
stack -2.0 [dict get $trunks EN_low] 4 5
dict lappend reach EN -2.0
dict lappend reach EN_low -2.0
rect metal4 -2.15 [dict get $trunks EN_low] -1.85 [dict get $trunks EN]

# power gates: high side from the top contacts, low side from the bottom ones
for {set i 0} {$i < 4} {incr i} {
    lassign [gatebar MHS$i top] xe ye
    riser [expr {$xe - 0.25}] $ye 2 hs_gate
    gatebar MHS$i bottom 0.4
    lassign [gatebar MLS$i bottom] xe ye
    riser [expr {$xe - 0.25}] $ye 2 ls_gate
    gatebar MLS$i top 0.4
}

# one driver device with its source, drain and gate taken to their trunks
proc driver {name type w nf x y side source drain gate} {
    device $name $type $w $nf $x $y
    if {$nf == 1} {
        strap $name S 0.0 1.0
        strap $name D 0.0 1.0
    } else {
        strap $name S 0.0 0.42
        strap $name D 0.58 1.0
    }
    set half [expr {$w / 2.0 - 0.25}]
    set cy [field $name cy]
    set low [expr {$cy - $half}]
    if {$nf == 1} {
        riser [column $name 1] $cy 3 $source
        riser [column $name 0] $cy 3 $drain
    } else {
        riser [column $name 1] [expr {$low + 0.21 * 2 * $half}] 3 $source
        riser [column $name 0] [expr {$low + 0.79 * 2 * $half}] 3 $drain
    }
    lassign [gatebar $name $side] xe ye
    riser [expr {$xe - 0.25}] $ye 2 $gate
    gatebar $name [expr {$side eq "top" ? "bottom" : "top"}] 0.4
    return [lindex [field $name bounds] 2]
}

# a row of drivers from x, bottom edges at y (top edges at y for the row below the channel)
proc driver_row {list type x y side} {
    set names {}
    foreach {name w nf source drain gate} $list {
        set ext [expr {$type eq "sg13_hv_nmos" ? 0.37 : 0.62}]
        set place_y [expr {$side eq "bottom" ? $y : $y - $w - 2 * $ext}]
        set right [driver $name $type $w $nf $x $place_y $side $source $drain $gate]
        lappend names $name
        set x [expr {$right + 2.5}]
    }
    return $names
}

# high-side drivers above their channel
set row_y 20.0
set names [driver_row {
    MH4N 5.0 8 PGND hs_gate hs_4
    MH3N 5.0 2 PGND hs_4 hs_3
    MH2N 3.0 1 PGND hs_3 hs_2
    MH1N 0.8 1 PGND hs_2 hs_1
    MHGNB 1.2 1 PGND HG_stack EN
    MHGNA 1.2 1 HG_stack hs_1 HS_ON
} sg13_hv_nmos 2.0 $row_y bottom]
set ring [ring_around p $names 1.5]
riser [expr {[lindex $ring 0] + 1.2}] [expr {[lindex $ring 1] + 0.18}] 1 PGND
set x [expr {[lindex $ring 2] + 4.0}]
set names [driver_row {
    MH4P 12.5 8 PVIN hs_gate hs_4
    MH3P 12.5 2 PVIN hs_4 hs_3
    MH2P 7.5 1 PVIN hs_3 hs_2
    MH1P 2.0 1 PVIN hs_2 hs_1
    MHGPB 1.2 1 PVIN hs_1 EN
    MHGPA 1.2 1 PVIN hs_1 HS_ON
} sg13_hv_pmos [expr {$x + 2.5}] $row_y bottom]
set ring [ring_around n $names 1.5]
riser [expr {[lindex $ring 0] + 1.2}] [expr {[lindex $ring 1] + 0.18}] 1 PVIN

# low-side drivers below their channel
set row_y -20.0
set names [driver_row {
    ML3N 5.0 8 PGND_low ls_gate ls_3
    ML2N 4.0 2 PGND_low ls_3 ls_2
    ML1N 1.2 1 PGND_low ls_2 ls_1
    MLGNB 1.2 1 PGND_low LG_stack EN_low
    MLGNA 1.2 1 LG_stack ls_1 LS_ON
} sg13_hv_nmos 2.0 $row_y top]
set ring [ring_around p $names 1.5]
riser [expr {[lindex $ring 0] + 1.2}] [expr {[lindex $ring 3] - 0.18}] 1 PGND_low
set x [expr {[lindex $ring 2] + 4.0}]
set names [driver_row {
    ML3P 10.0 8 PVIN_low ls_gate ls_3
    ML2P 10.0 2 PVIN_low ls_3 ls_2
    ML1P 3.0 1 PVIN_low ls_2 ls_1
    MLGPB 1.2 1 PVIN_low ls_1 EN_low
    MLGPA 1.2 1 PVIN_low ls_1 LS_ON
} sg13_hv_pmos [expr {$x + 2.5}] $row_y top]
set ring [ring_around n $names 1.5]
riser [expr {[lindex $ring 0] + 1.2}] [expr {[lindex $ring 3] - 0.18}] 1 PVIN_low

# Each trunk runs only between its own risers, and the ports out to the left edge, since the
# driver nets would otherwise carry the wiring capacitance of the whole row.
dict for {net y} $trunks {
    set xs [dict get $reach $net]
    set left [expr {$net in {HS_ON LS_ON EN} ? $row_left : [tcl::mathfunc::min {*}$xs] - 0.3}]
    rect metal5 $left [expr {$y - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.25}]
}

# port labels on metal
proc port_label {name layer x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $name c $layer
}
port_label PVIN metal3 -5.5 [expr {([lindex $strap_pvin 0] + [lindex $strap_pvin 1]) / 2.0}]
port_label PGND metal3 -5.5 [expr {([lindex $strap_pgnd 0] + [lindex $strap_pgnd 1]) / 2.0}]
port_label LX metal3 -5.5 [expr {([lindex $strap_lx_low 0] + [lindex $strap_lx_low 1]) / 2.0}]
port_label HS_ON metal5 -5.5 [dict get $trunks HS_ON]
port_label LS_ON metal5 -5.5 [dict get $trunks LS_ON]
port_label EN metal5 -5.5 [dict get $trunks EN]

# write the views
select top cell
puts "power_segment bounds [box values] um"
save power_segment
gds readonly false
gds write power_segment.gds
quit -noprompt
