#!/usr/bin/env tclsh
# Datasheet plots
#
# tclsh doc/plots/plots.tcl RUN CURVES OUT
# RUN is the spec folder of a sign-off run (build/signoff/morbuck/spec), CURVES the folder of
# make model-curves. Writes the PNG files of the datasheet into OUT; the data they are drawn from
# go to build/plots.

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh doc/plots/plots.tcl RUN CURVES OUT"
    exit 1
}
lassign $argv run curves out
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools runs.tcl]
set work build/plots
file mkdir $work $out
set corners {tt ss_hot ss_cold ff_cold}
set colours {tt "#1f4e9c" ss_hot "#c0392b" ss_cold "#27ae60" ff_cold "#8e44ad"}

# read a whole file, failing when it is missing
proc slurp {file} {
    if {![file exists $file]} {
        puts stderr "plots: $file is missing"
        exit 1
    }
    return [runs::slurp $file]
}

# write a whole file
proc spill {file text} {
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

# first value printed as NAME = number in a log
proc figure {file name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" [slurp $file] -> value]} {
        puts stderr "plots: $file has no $name"
        exit 1
    }
    return $value
}

# run gnuplot on a script
proc draw {name script} {
    global out work
    set file [file join $work $name.gp]
    spill $file "set terminal pngcairo noenhanced size 800,480 font 'DejaVu Sans,10'\nset output '[file join $out $name.png]'\nset grid\n$script"
    exec gnuplot $file
    puts "plots: [file join $out $name.png]"
}

# one curve a corner
proc corner_lines {pattern using title_of} {
    global corners colours
    set parts {}
    foreach corner $corners {
        set file [string map [list %c $corner] $pattern]
        lappend parts "'$file' using $using with lines lw 1.5 lc rgb '[dict get $colours $corner]' title '[string map [list %c $corner] $title_of]'"
    }
    return [join $parts ", \\\n    "]
}

# efficiency against load: model curves and transistor points
set points {}
foreach corner $corners {
    lappend points "80 [figure [file join $run eff_1v8_80ma $corner run.log] efficiency_pct] 1v8 $corner"
    lappend points "20 [figure [file join $run eff_1v2_20ma $corner run.log] efficiency_pct] 1v2 $corner"
    if {[file exists [file join $run model $corner command.log]]} {
        lappend points "60 [figure [file join $run model $corner command.log] transistor_efficiency_pct] 1v8 $corner"
    }
}
foreach state {1v2 1v8 2v5} label {1.2 1.8 2.5} {
    set rows {}
    foreach point $points {
        if {[lindex $point 2] eq $state} {lappend rows "[lindex $point 0] [lindex $point 1] [lindex $point 3]"}
    }
    spill [file join $work points_$state.txt] "[join $rows \n]\n"
    set model [corner_lines "$curves/sweep_%c_$state.txt" {2:(strcol(1) eq "up" ? $3 : 1/0)} "model %c"]
    set script "set title 'Efficiency at $label V, model up-sweep and transistor points'
set xlabel 'load (mA)'
set ylabel 'efficiency (%)'
set yrange \[0:100\]
set key bottom right
plot $model"
    if {[llength $rows] > 0} {
        append script ", \\\n    '[file join $work points_$state.txt]' using 1:2 with points pt 7 ps 1.2 lc rgb 'black' title 'transistor, four corners'"
    }
    draw efficiency_$state $script
}

# start-up: transistor at 1.2 V and 20 mA, model at 2.5 V
draw startup "set multiplot layout 1,2
set title 'Start from reset, 1.2 V, 20 mA (transistor)'
set xlabel 'time (us)'
set ylabel 'output (V)'
set key bottom right
plot [corner_lines "$run/converter/%c/start.dat" {($1*1e6):2} %c]
set title 'Start from reset, 2.5 V, 20 mA (model)'
plot [corner_lines "$curves/start_%c_2v5.txt" {1:2} %c]
unset multiplot"

# load step
draw load_step "set title 'Load step 30 to 90 mA at 1.8 V (transistor)'
set xlabel 'time (us)'
set ylabel 'output (V)'
set key bottom right
plot [corner_lines "$run/load_step/%c/vload.dat" {($1*1e6):2} %c]"

# state change, S1 first at every corner and S0 first at tt
set s0_first [file join $run state_change_s0_first tt s0_first.dat]
slurp $s0_first
draw state_change "set multiplot layout 1,2
set title '1.8 V to 1.2 V at 60 mA, S1 first (transistor)'
set xlabel 'time (us)'
set ylabel 'output (V)'
set key top right
plot [corner_lines "$run/state_change/%c/s1_first.dat" {($1*1e6):2} %c]
set title 'S0 first, tt'
plot '$s0_first' using (\$1*1e6):2 with lines lw 1.5 lc rgb '[dict get $colours tt]' title 'tt'
unset multiplot"

# loop gain at the sense pin, each state and load, tt
set gain {}
set phase {}
foreach load {0.01 0.09} setting {dcm ccm} dash {2 1} {
    foreach vout {1.2 1.8 2.5} colour {"#1f4e9c" "#c0392b" "#27ae60"} {
        set file [file join $run loop_gain tt_iload_${load}_vout_set_$vout loop_gain.dat]
        slurp $file
        set ma [expr {int($load * 1000)}]
        lappend gain "'$file' using 1:2 with lines lw 1.5 dt $dash lc rgb '$colour' title '$vout V, $ma mA, $setting'"
        lappend phase "'$file' using 1:4 with lines lw 1.5 dt $dash lc rgb '$colour' notitle"
    }
}
draw loop_gain "set multiplot layout 2,1
set logscale x
set format x '%.0s%c'
set title 'Loop gain at the sense pin, tt (averaged stage, transistor error amplifier)'
set ylabel 'gain (dB)'
set key top right
plot [join $gain ", \\\n    "]
set title ''
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
plot [join $phase ", \\\n    "]
unset multiplot"

# output noise density at 90 mA, tt
set noise {}
foreach vout {1.2 1.8 2.5} colour {"#1f4e9c" "#c0392b" "#27ae60"} {
    set file [file join $run loop_gain tt_iload_0.09_vout_set_$vout output_noise.dat]
    slurp $file
    lappend noise "'$file' using 1:(\$2*1e9) with lines lw 1.5 lc rgb '$colour' title '$vout V'"
}
draw output_noise "set logscale xy
set format x '%.0s%c'
set title 'Output noise density, loop closed, 90 mA, tt (estimate)'
set xlabel 'frequency (Hz)'
set ylabel 'noise (nV/sqrt(Hz))'
plot [join $noise ", \\\n    "]"

# ZCD coil current at low-side turn-off against the trim code, every tt sample
set rows {}
foreach folder [lsort [glob -nocomplain -directory [file join $run zcd_trim] tt_sample_*]] {
    foreach line [split [slurp [file join $folder command.log]] \n] {
        if {[regexp {code ([01]{5}) at tt, ([0-9.]+) V: (-?[0-9.]+) mA} $line -> code vout current]} {
            lappend rows "[expr 0b$code] $current $vout"
        }
    }
}
if {[llength $rows] == 0} {
    puts stderr "plots: no trim steps in the zcd_trim logs"
    exit 1
}
spill [file join $work zcd_trim.txt] "[join $rows \n]\n"
draw zcd_trim "set title 'Coil current at low-side turn-off against the trim code, tt, 10 samples'
set xlabel 'trim code'
set ylabel 'current (mA)'
set xrange \[-1:32\]
set key bottom right
plot '[file join $work zcd_trim.txt]' using 1:(\$3 == 1.2 ? \$2 : 1/0) with points pt 7 lc rgb '#1f4e9c' title '1.2 V, 20 mA', \\
    '' using 1:(\$3 == 1.8 ? \$2 : 1/0) with points pt 5 lc rgb '#c0392b' title '1.8 V, 20 mA'"
