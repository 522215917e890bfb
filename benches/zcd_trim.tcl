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
set print_step 0.1n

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
    global netlist period first_edge print_step
    set stop [expr {$first_edge + 14e-9}]
    return "zcd_trim DCM cycle
.include $header
.include $netlist
.param vout_set=1.2 on_time=3n b0=0 b1=0 b2=0 b3=0 b4=1

* supply, ground and bond wires, two each on PVIN and PGND
vsup vin 0 {vdd}
vdvdd dvdd 0 {vdd_core}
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

* trim pins at DVDD level, as the product drives them
vt0 t0_src agnd_b {b0 * vdd_core}
rt0 t0_src t0 1k
vt1 t1_src agnd_b {b1 * vdd_core}
rt1 t1_src t1 1k
vt2 t2_src agnd_b {b2 * vdd_core}
rt2 t2_src t2 1k
vt3 t3_src agnd_b {b3 * vdd_core}
rt3 t3_src t3 1k
vt4 t4_src agnd_b {b4 * vdd_core}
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
xzcd avdd agnd dvdd lx pgnd vout_sense ls_on force t0 t1 t2 t3 t4 wide wide ib_zcd trip zcd_comparator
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

* last LS turn-off in the window; the bench checks that it follows the HS pulse
.save i(vcoil) v(xs0.ls_gate)
.tran $print_step $stop
.meas tran ls_off_a find i(vcoil) when v(xs0.ls_gate)='vdd/2' fall=last
.meas tran ls_off_t when v(xs0.ls_gate)='vdd/2' fall=last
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

# Run one cycle and return the current at LS turn-off in mA, empty when not measured. A failed
# measure keeps its value from the run before, so its time is checked against this cycle.
proc simulate {session supply vout code} {
    global first_edge
    lassign $session pipe log tag
    set bits [split [zcd_trim::bits $code] ""]
    set pulse [on_time $supply $vout]
    set command "alterparam vout_set=$vout\nalterparam on_time=$pulse"
    foreach bit {4 3 2 1 0} digit $bits {
        append command "\nalterparam b$bit=$digit"
    }
    puts $pipe $command
    puts $pipe reset
    puts $pipe run
    puts $pipe "echo zcd_trim_run_done"
    set current ""
    set time ""
    set failed 0
    while {1} {
        if {[gets $pipe line] < 0} {
            error "ngspice on $tag ended early"
        }
        puts $log $line
        if {$line eq "zcd_trim_run_done"} break
        if {[regexp {^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|interrupted due to error} $line]} {
            if {![string match "*measure*ls_off_*" $line]} {
                error "ngspice on $tag: [string trim $line]"
            }
            set failed 1
        }
        regexp {^\s*ls_off_a\s*=\s*(\S+)} $line -> current
        regexp {^\s*ls_off_t\s*=\s*(\S+)} $line -> time
    }
    flush $log
    if {$failed || ![string is double -strict $time] || $time < $first_edge + $pulse} {
        return ""
    }
    if {[string is double -strict $current]} {
        return [format %.3f [expr {$current * 1000.0}]]
    }
    return $current
}

# measurement command for the tester procedure: both output levels at tt
proc measure_typical {session code} {
    global typical_runs
    set currents {}
    foreach vout {1.2 1.8} {
        set current [simulate $session 3.3 $vout $code]
        puts "zcd_trim: code [zcd_trim::bits $code] at tt, $vout V: $current mA"
        lappend currents $current
    }
    dict set typical_runs $code $currents
    return $currents
}

set status [catch {
    # trim at tt and 27 C on this sample
    set typical_text [typical_header [slurp $env(SIGNOFF_HEADER)]]
    set header [file join $folder header_tt.spice]
    spill $header $typical_text
    puts "zcd_trim: trimming $sample at tt, 27 C, on the worse of 1.2 V and 1.8 V"
    set typical_runs [dict create]
    set session [session_open typical $header]
    lassign [zcd_trim::search [list measure_typical $session]] code trimmed
    if {![dict exists $typical_runs 16]} {
        measure_typical $session 16
    }
    session_close $session
    puts "zcd_trim: trimmed to code [zcd_trim::bits $code], [join $trimmed { and }] mA"

    # residual at the corner, trimmed and at mid code; at tt the trim runs are the corner's own
    set residual {}
    set untrimmed {}
    if {$typical_text eq [slurp $env(SIGNOFF_HEADER)]} {
        set residual [dict get $typical_runs $code]
        set untrimmed [dict get $typical_runs 16]
    } else {
        set session [session_open corner $env(SIGNOFF_HEADER)]
        foreach vout {1.2 1.8} {
            lappend residual [zcd_trim::measure [list simulate $session $env(SIGNOFF_VDD) $vout] $code]
            lappend untrimmed [zcd_trim::measure [list simulate $session $env(SIGNOFF_VDD) $vout] 16]
        }
        session_close $session
    }
    foreach vout {1.2 1.8} trimmed_current $residual mid_current $untrimmed {
        puts "zcd_trim: $corner, $vout V, code [zcd_trim::bits $code]: $trimmed_current mA"
        puts "zcd_trim: $corner, $vout V, code 10000: $mid_current mA"
    }
    puts "residual_ma = [format %.3f [zcd_trim::worst $residual]]"
    puts "untrimmed_ma = [format %.3f [zcd_trim::worst $untrimmed]]"
} message]
if {$status} {
    puts stderr "zcd_trim: $message"
    exit 1
}
