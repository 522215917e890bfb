#!/usr/bin/env tclsh
# Model against the whole circuit at 1.8 V and 60 mA

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools runs.tcl]

namespace eval model {
    variable frequency 64e6
    variable segments 4
    # one PVIN and one PGND bond pair, which the model adds to each switch
    variable package_ohm 0.025
    variable blocks {segment stage zcd control error_amp}
    # printed name, scale and unit of each parameter
    variable units {
        R_HS {1 ohm} R_LS {1 ohm} Q_G {1e12 pc} T_DT {1e9 ns} V_DT {1 v} E_SW {1e12 pj}
        T_ZCD {1e9 ns} V_ZCD {1e3 mv} K_ZCD {1 {}} T_BLANK {1e9 ns} I_AVDD {1e3 ma} I_DVDD {1e9 na} A_EA {1 {}} TRIM {1 {}}
    }
    # the whole-circuit testbenches hold the mid trim code, and V_ZCD is measured there
    variable trim 16
}

# one number from a table of measurements
proc model::figure {table name} {
    if {![dict exists $table $name]} {error "no $name in the log"}
    return [dict get $table $name]
}

# a figure that only has a meaning above zero
proc model::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name is $value, not above zero"
    }
    return $value
}

# ZCD threshold on LX and delay to TRIP from the LX level at TRIP under two slopes, taking the
# delay as the same for both
proc model::zcd {slow_v slow_slope fast_v fast_slope} {
    positive "slow slope" $slow_slope
    positive "fast slope" $fast_slope
    if {$fast_slope <= $slow_slope} {error "the fast slope is not above the slow one"}
    set delay [expr {($fast_v - $slow_v) / ($fast_slope - $slow_slope)}]
    positive "ZCD delay" $delay
    return [list [expr {$slow_v - $slow_slope * $delay}] $delay]
}

# Time a cycle with LX under -0.3 V, and the drop that gives the dead-time power measured there
# when it is taken at the peak coil current
proc model::dead_time {dt_share dt_power peak} {
    variable frequency
    positive "dead-time share" $dt_share
    positive "dead-time power" $dt_power
    positive "peak coil current" $peak
    set t_dt [expr {$dt_share / $frequency}]
    return [list $t_dt [expr {$dt_power / ($peak * $t_dt * $frequency)}]]
}

# change of the ZCD threshold on LX with VOUT, positive when a higher output lowers it
proc model::zcd_vout_term {threshold_high threshold_low vout_high vout_low} {
    if {$vout_high <= $vout_low} {error "the outputs are not in order"}
    return [expr {-($threshold_high - $threshold_low) / ($vout_high - $vout_low)}]
}

# Stage loss per cycle less the model's conduction, gate charge and dead-time terms
proc model::switching_energy {stage params vin} {
    variable frequency
    variable segments
    variable package_ohm
    set r_hs [expr {[dict get $params R_HS] / $segments + $package_ohm}]
    set r_ls [expr {[dict get $params R_LS] / $segments + $package_ohm}]
    set loss [positive "stage loss" [figure $stage p_stage_w]]
    set peak [positive "peak coil current" [figure $stage i_peak_a]]
    set conduction [expr {$r_hs * [figure $stage hs_i2] + $r_ls * [figure $stage ls_i2]}]
    set gate [expr {$segments * [dict get $params Q_G] * $vin * $frequency}]
    set dead [expr {[dict get $params V_DT] * $peak * [dict get $params T_DT] * $frequency}]
    return [expr {($loss - $conduction - $gate - $dead) / $frequency}]
}

# every parameter from the block logs, a dict of log text by block
proc model::parameters {logs vin} {
    variable blocks
    variable trim
    foreach block $blocks {
        if {![dict exists $logs $block]} {error "no log of the $block run"}
        set problems [runs::failures [dict get $logs $block]]
        if {[llength $problems] > 0} {error "$block run failed: [lindex $problems 0]"}
        set $block [runs::measurements [dict get $logs $block]]
    }

    # extracted segment
    dict set params R_HS [positive R_HS [figure $segment r_hs_ohm]]
    dict set params R_LS [positive R_LS [figure $segment r_ls_ohm]]
    dict set params Q_G [expr {[positive Q_G [figure $segment q_gate_pc]] * 1e-12}]

    # four segments with gate_timing
    lassign [dead_time [figure $stage dt_share] [figure $stage dt_power_w] \
                 [figure $stage i_peak_a]] t_dt v_dt
    dict set params T_DT $t_dt
    dict set params V_DT $v_dt
    dict set params E_SW [switching_energy $stage $params $vin]

    # comparator
    lassign [zcd [figure $zcd lx_slow_trip_v] [figure $zcd slope_slow_v_per_s] \
                 [figure $zcd lx_fast_trip_v] [figure $zcd slope_fast_v_per_s]] threshold delay
    dict set params T_ZCD $delay
    dict set params V_ZCD $threshold
    lassign [zcd [figure $zcd lx_slow_low_trip_v] [figure $zcd slope_slow_v_per_s] \
                 [figure $zcd lx_fast_low_trip_v] [figure $zcd slope_fast_v_per_s]] threshold_low
    dict set params K_ZCD [zcd_vout_term $threshold $threshold_low 1.8 1.2]
    dict set params T_BLANK [positive "ZCD blanking" [figure $zcd blank_s]]

    # Control blocks; the sources' currents are negative when they deliver. DVDD carries only
    # tens of nA of leakage and charge, and at ff_cold it takes in 13 nA, so its sign is free.
    dict set params I_AVDD [positive I_AVDD [expr {-[figure $control avdd_source_a]}]]
    dict set params I_DVDD [expr {-[figure $control dvdd_source_a]}]
    dict set params A_EA [positive A_EA [figure $error_amp ea_gain]]
    dict set params TRIM $trim
    return $params
}

# parameter as the bench prints it, in the unit that suits its size
proc model::param_line {name value} {
    variable units
    lassign [dict get $units $name] scale unit
    set label [expr {$unit eq "" ? "param_$name" : "param_${name}_$unit"}]
    return [format "%s = %.5g" $label [expr {$value * $scale}]]
}

# one figure printed by Icarus or ngspice as "name = value"
proc model::printed {text name} {
    set value ""
    foreach line [split $text \n] {
        regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value
    }
    if {$value eq ""} {error "no $name was printed"}
    if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name is not a number: '$value'"
    }
    return $value
}

# CPU seconds of the children of a shell, user plus system, from the second line of its times
proc model::cpu_seconds {text} {
    set lines [split [string trim $text] \n]
    set pattern {^(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s$}
    if {[llength $lines] != 2 || ![regexp $pattern [string trim [lindex $lines 1]] -> um us sm ss]} {
        error "cannot read the CPU times '[string trim $text]'"
    }
    return [expr {60 * $um + $us + 60 * $sm + $ss}]
}

proc model::agreement {model transistor} {
    return [expr {abs($model - $transistor)}]
}

# run deck of one testbench in the folder
proc model::write_deck {folder name body} {
    global env root
    set fh [open [file join $folder $name.sp] w]
    puts $fh [runs::deck_text $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $body]
    close $fh
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDD_CORE} {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "model: $name is not set"
            exit 1
        }
    }
    set folder $env(SIGNOFF_DIR)
    set vin $env(SIGNOFF_VDD)
    set vcore $env(SIGNOFF_VDD_CORE)

    set status [catch {
        # write every run deck
        foreach name [concat transistor $model::blocks] {
            model::write_deck $folder $name [runs::slurp [file join $root benches model $name.sp]]
        }

        # Start the whole circuit first, since it takes minutes, and stop it after 55 minutes so
        # that it does not outlive the bench.
        puts "model: starting the whole-circuit run"
        file delete [file join $folder transistor.rc] [file join $folder transistor.times]
        set shell [exec sh -c "cd [list $folder] && { timeout 3300 ngspice -b transistor.sp > transistor.log 2>&1; echo \$? > transistor.rc.new; times > transistor.times; mv transistor.rc.new transistor.rc; }" &]

        # block runs one after another beside it
        set logs [dict create]
        set block_seconds 0.0
        foreach block $model::blocks {
            puts "model: running $block"
            set code [catch {exec sh -c "cd [list $folder] && ngspice -b $block.sp > $block.log 2>&1; code=\$?; times > $block.times; exit \$code"}]
            set text [runs::slurp [file join $folder $block.log]]
            if {$code} {error "ngspice on $block ended with an error"}
            dict set logs $block $text
            set block_seconds [expr {$block_seconds + [model::cpu_seconds [runs::slurp [file join $folder $block.times]]]}]
        }
        puts [format "block_cpu_s = %.1f" $block_seconds]

        # parameters for the model
        set params [model::parameters $logs $vin]
        set fh [open [file join $folder model_params.txt] w]
        dict for {name value} $params {
            puts $fh "$name $value"
            puts [model::param_line $name $value]
        }
        close $fh

        # model in Icarus at the same point
        puts "model: running the model in Icarus"
        set build [file join $folder model.vvp]
        exec iverilog -g2012 -o $build [file join $root rtl width_select.sv] \
            [file join $root model morbuck_model.sv] [file join $root model efficiency_tb.sv] 2>@1
        set plusargs [list +vin=$vin +vcore=$vcore +iload=0.06 +start_state=1 +start_width=2 \
            +trim=$model::trim +run_us=20 +window_us=5]
        dict for {name value} $params {
            lappend plusargs +$name=$value
        }
        set text [exec vvp -n $build {*}$plusargs 2>@1]
        set fh [open [file join $folder model.log] w]
        puts $fh $text
        close $fh
        set model_pct [model::printed $text model_efficiency_pct]
        foreach name {model_vout_v model_segments model_dcm} {
            puts "$name = [model::printed $text $name]"
        }

        # wait for the whole circuit
        puts "model: waiting for the whole-circuit run"
        while {![file exists [file join $folder transistor.rc]]} {
            after 5000
        }
        set code [string trim [runs::slurp [file join $folder transistor.rc]]]
        set text [runs::slurp [file join $folder transistor.log]]
        set problems [runs::failures $text]
        if {$code ne "0" || [llength $problems] > 0} {
            error "whole-circuit run failed (exit $code): [join [lrange $problems 0 2] {; }]"
        }
        set transistor [runs::measurements $text]
        set transistor_pct [model::figure $transistor efficiency_pct]
        puts [format "transistor_cpu_s = %.0f" [model::cpu_seconds [runs::slurp [file join $folder transistor.times]]]]
        foreach {label name} {transistor_vout_v vout_v transistor_segments segments
                              transistor_dcm_share dcm_share transistor_dcm dcm} {
            puts "$label = [model::figure $transistor $name]"
        }

        puts [format "transistor_efficiency_pct = %.3f" $transistor_pct]
        puts [format "model_efficiency_pct = %.3f" $model_pct]
        puts [format "agreement_points = %.3f" [model::agreement $model_pct $transistor_pct]]
    } message]
    if {$status} {
        puts stderr "model: $message"
        # stop the whole-circuit run when it is still going
        if {[info exists shell] && ![file exists [file join $folder transistor.rc]]} {
            catch {exec pkill -TERM -P $shell}
        }
        exit 1
    }
}
