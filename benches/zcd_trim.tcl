#!/usr/bin/env tclsh
# ZCD trim and residual bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tester zcd_trim.tcl]

foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "zcd_trim: $name is not set"
        exit 1
    }
}
set corner $env(SIGNOFF_CORNER)
set folder $env(SIGNOFF_DIR)
set netlist $env(SIGNOFF_NETLIST)
set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? "sample $env(SIGNOFF_SEED)" : "nominal devices"}]
set period 15.625e-9
set first_edge 3e-9
set load_current 0.02
set inductance 100e-9

# read a whole file
proc slurp {file} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    return $text
}

# write a whole file
proc spill {file text} {
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

# Rewrite the corner's header to tt, 27 C and 3.3 V. The seed line is kept, so the trim sees the
# same mismatch sample as the corner run.
proc typical_header {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match .lib* $line]} {
            regsub {\mmos_(tt|ss|ff|sf|fs)} $line mos_tt line
            regsub {\mres_(typ|bcs|wcs)} $line res_typ line
            regsub {\mcap_(typ|bcs|wcs)} $line cap_typ line
            regsub {\mhbt_(typ|bcs|wcs)} $line hbt_typ line
            regsub {\mdio_(tt|ss|ff)} $line dio_tt line
        } elseif {[regexp {^\.temp\s} $line]} {
            set line ".temp 27"
        } elseif {[regexp {^\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=3.3"
        } elseif {[regexp {^\.param\s+vdd_core\s*=} $line]} {
            set line ".param vdd_core=1.2"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# HS on time for a DCM cycle of the given average current, from the ideal slopes
proc on_time {supply vout} {
    global period load_current inductance
    set rise [expr {($supply - $vout) / $inductance}]
    set fall [expr {$vout / $inductance}]
    set peak [expr {sqrt(2.0 * $load_current * $period / (1.0 / $rise + 1.0 / $fall))}]
    return [expr {$peak / $rise}]
}

# Deck of one DCM cycle. Code, output level and on time are parameters, so one ngspice session
# serves a whole trim search.
proc deck_text {header} {
    global netlist period first_edge
    set stop [expr {$first_edge + $period + 1.5e-9}]
    return "zcd_trim DCM cycle
.include $header
.include $netlist
.param vout_set=1.2 on_time=3n b0=0 b1=0 b2=0 b3=0 b4=1

* supply, ground and bond wires, two each on PVIN and PGND
vsup vin 0 {vdd}
lpvin1 vin pvin_1 1n
rpvin1 pvin_1 pvin 50m
lpvin2 vin pvin_2 1n
rpvin2 pvin_2 pvin 50m
lpgnd1 0 pgnd_1 1n
rpgnd1 pgnd_1 pgnd 50m
lpgnd2 0 pgnd_2 1n
rpgnd2 pgnd_2 pgnd 50m
lavdd vin avdd_1 1n
ravdd avdd_1 avdd 50m
lagnd 0 agnd_1 1n
ragnd agnd_1 agnd 50m
cdecap pvin pgnd 1n
vagnd_b agnd_b 0 0

* bias reference into the pin
iibias vin ibias 10u

* clock, PWM off pulse and run at AVDD level through 50 ohm
vclk clk_src agnd_b pulse(0 {vdd} $first_edge 100p 100p [expr {$period / 2 - 100e-12}] $period)
rclk clk_src clk 50
voff off_src agnd_b pulse(0 {vdd} {$first_edge + on_time} 100p 100p 2n $period)
roff off_src off 50
vrun run_src agnd_b pwl(0 0 1n 0 1.1n {vdd})
rrun run_src run 50
vforce force agnd_b 0

* trim code and width pins
vt0 t0_src agnd_b {b0 * vdd}
rt0 t0_src t0 1k
vt1 t1_src agnd_b {b1 * vdd}
rt1 t1_src t1 1k
vt2 t2_src agnd_b {b2 * vdd}
rt2 t2_src t2 1k
vt3 t3_src agnd_b {b3 * vdd}
rt3 t3_src t3 1k
vt4 t4_src agnd_b {b4 * vdd}
rt4 t4_src t4 1k
vwide wide agnd_b 0

* one enabled segment of four
ven en_src agnd_b {vdd}
ren en_src en 1k
xs0 pvin pgnd lx hs_on ls_on en power_segment
xs1 pvin pgnd lx hs_on ls_on agnd_b power_segment
xs2 pvin pgnd lx hs_on ls_on agnd_b power_segment
xs3 pvin pgnd lx hs_on ls_on agnd_b power_segment

xgt avdd agnd clk off trip force run hs_on ls_on dcm_flag wide agnd lx agnd gate_timing
xzcd avdd agnd lx pgnd vout_sense ls_on t0 t1 t2 t3 t4 wide wide ib_zcd trip zcd_comparator
xbias avdd agnd ibias avdd avdd ib_zcd avdd avdd avdd bias

* LX bond wire, coil, and the output held by 1 uF that starts at its level
llx lx lx_1 1n
rlx lx_1 lx_pad 50m
lcoil lx_pad coil_r 100n
rcoil coil_r coil_m 1.34
vcoil coil_m vout 0
cout vout 0 1u
vhold hold 0 {vout_set}
rhold hold vout 1
rsense vout vout_sense 50m

* LS turn-off after the HS pulse, the first one being at the clock edge
.save i(vcoil) v(xs0.ls_gate)
.tran 20p $stop
.meas tran ls_off_a find i(vcoil) when v(xs0.ls_gate)='vdd/2' fall=1 td=[expr {$first_edge + 1e-9}]
.end
"
}

# ngspice session on one header, driven through a pipe
proc session_open {tag header} {
    global folder
    set deck [file join $folder $tag.sp]
    spill $deck [deck_text $header]
    set pipe [open [list | stdbuf -oL ngspice -p $deck 2>@1] r+]
    fconfigure $pipe -buffering line
    set log [open [file join $folder $tag.log] w]
    return [list $pipe $log $tag]
}

proc session_close {session} {
    lassign $session pipe log
    puts $pipe quit
    catch {close $pipe}
    close $log
}

# run one cycle and return the current at LS turn-off in mA, empty when not measured
proc simulate {session supply vout code} {
    lassign $session pipe log tag
    set bits [split [zcd_trim::bits $code] ""]
    set command "alterparam vout_set=$vout\nalterparam on_time=[on_time $supply $vout]"
    foreach bit {4 3 2 1 0} digit $bits {
        append command "\nalterparam b$bit=$digit"
    }
    puts $pipe $command
    puts $pipe reset
    puts $pipe run
    puts $pipe "echo zcd_trim_run_done"
    set current ""
    while {1} {
        if {[gets $pipe line] < 0} {
            error "ngspice on $tag ended early"
        }
        puts $log $line
        if {$line eq "zcd_trim_run_done"} break
        if {[regexp {^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|interrupted due to error} $line]} {
            if {![string match "*measure*ls_off_a*" $line]} {
                error "ngspice on $tag: [string trim $line]"
            }
        }
        regexp {^\s*ls_off_a\s*=\s*(\S+)} $line -> current
    }
    flush $log
    if {[string is double -strict $current]} {
        return [format %.3f [expr {$current * 1000.0}]]
    }
    return $current
}

# measurement command for the tester procedure
proc measure_typical {session vout code} {
    set current [simulate $session 3.3 $vout $code]
    puts "zcd_trim: code [zcd_trim::bits $code] at tt, $vout V: $current mA"
    return $current
}

set status [catch {
    # trim at tt and 27 C on this sample
    set header [file join $folder header_tt.spice]
    spill $header [typical_header [slurp $env(SIGNOFF_HEADER)]]
    puts "zcd_trim: trimming $sample at tt, 27 C, 1.2 V"
    set session [session_open typical $header]
    lassign [zcd_trim::search [list measure_typical $session 1.2]] code trimmed
    session_close $session
    puts "zcd_trim: trimmed to code [zcd_trim::bits $code], $trimmed mA"

    # residual at the corner, trimmed and at mid code
    set session [session_open corner $env(SIGNOFF_HEADER)]
    set residual {}
    set untrimmed {}
    foreach vout {1.2 1.8} {
        set current [zcd_trim::measure [list simulate $session $env(SIGNOFF_VDD) $vout] $code]
        puts "zcd_trim: $corner, $vout V, code [zcd_trim::bits $code]: $current mA"
        lappend residual $current
        set current [zcd_trim::measure [list simulate $session $env(SIGNOFF_VDD) $vout] 16]
        puts "zcd_trim: $corner, $vout V, code 10000: $current mA"
        lappend untrimmed $current
    }
    session_close $session
    puts "residual_ma = [format %.3f [zcd_trim::worst $residual]]"
    puts "untrimmed_ma = [format %.3f [zcd_trim::worst $untrimmed]]"
} message]
if {$status} {
    puts stderr "zcd_trim: $message"
    exit 1
}
