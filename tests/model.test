# Model bench tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches model.tcl]
set cases [file join [file dirname [info script]] cases model]

# block logs of the tt run, with one of them replaced
proc logs {args} {
    global cases
    set logs [dict create]
    foreach block $model::blocks {
        dict set logs $block [runs::slurp [file join $cases $block.log]]
    }
    foreach {block file} $args {
        dict set logs $block [runs::slurp [file join $cases $file]]
    }
    return $logs
}

# relative difference within a share
proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# known answers from the tt logs
test parameters-segment "on-resistances and gate charge of the segment" -body {
    set params [model::parameters [logs] 3.3]
    list [near [dict get $params R_HS] 4.8641 1e-4] [near [dict get $params R_LS] 3.8621 1e-4] \
        [near [dict get $params Q_G] 1.34195e-11 1e-4]
} -result {1 1 1}

test parameters-dead-time "dead time per cycle and the drop that gives its power at the peak current" -body {
    set params [model::parameters [logs] 3.3]
    list [near [dict get $params T_DT] 9.75814e-10 1e-3] [near [dict get $params V_DT] 0.765747 1e-3]
} -result {1 1}

test parameters-switching "switching energy left after the model's terms" -body {
    set params [model::parameters [logs] 3.3]
    near [dict get $params E_SW] 2.28381e-11 1e-3
} -result 1

test parameters-zcd "ZCD threshold below PGND, its delay, its VOUT term and the blanking" -body {
    set params [model::parameters [logs] 3.3]
    list [near [dict get $params V_ZCD] -0.24077 1e-3] [near [dict get $params T_ZCD] 1.67282e-9 1e-3] \
        [near [dict get $params K_ZCD] 0.213 1e-3] [near [dict get $params T_BLANK] 1.59308e-09 1e-3]
} -result {1 1 1 1}

test parameters-control "control currents as drawn, gain and trim code" -body {
    set params [model::parameters [logs] 3.3]
    list [near [dict get $params I_AVDD] 1.466984e-3 1e-4] [near [dict get $params I_DVDD] 3.712395e-8 1e-4] \
        [near [dict get $params A_EA] 11165 1e-4] [dict get $params TRIM]
} -result {1 1 1 16}

test parameters-dvdd-in "a DVDD that takes in a few nA keeps its sign" -body {
    set params [model::parameters [logs control control_dvdd_in.log] 3.3]
    near [dict get $params I_DVDD] -1.258581e-8 1e-4
} -result 1

test zcd-known "threshold -0.25 V and delay 2 ns from two slopes" -body {
    lassign [model::zcd -0.23 1e7 -0.05 1e8] threshold delay
    list [near $threshold -0.25 1e-9] [near $delay 2e-9 1e-9]
} -result {1 1}

test dead-time-known "5% of the cycle and 6 mW at a 0.1 A peak: 0.78125 ns at 1.2 V" -body {
    lassign [model::dead_time 0.05 0.006 0.1] time volts
    list [near $time 0.78125e-9 1e-9] [near $volts 1.2 1e-9]
} -result {1 1}

test zcd-vout-term-known "threshold -0.24 V at 1.8 V and -0.168 V at 1.2 V: 0.12" -body {
    near [model::zcd_vout_term -0.24 -0.168 1.8 1.2] 0.12 1e-9
} -result 1

test zcd-vout-term-sign "a threshold that rises with VOUT gives a negative term" -body {
    near [model::zcd_vout_term -0.168 -0.24 1.8 1.2] -0.12 1e-9
} -result 1

test switching-known "loss of 30 mW less 5, 10 and 5 mW of the model's terms" -body {
    set stage [dict create p_stage_w 0.030 i_peak_a 0.1 hs_i2 0.002 ls_i2 0.002]
    # 4 ohm a segment: 1.025 ohm a switch, 4.1 mW; gate 4 x 11.84 pC x 3.3 V x 64 MHz = 10 mW;
    # dead time 1 V x 0.1 A x 0.78125 ns x 64 MHz = 5 mW
    set params [dict create R_HS 4.0 R_LS 4.0 Q_G [expr {0.01 / (4 * 3.3 * 64e6)}] \
        T_DT 0.78125e-9 V_DT 1.0]
    near [model::switching_energy $stage $params 3.3] [expr {(0.030 - 0.0041 - 0.010 - 0.005) / 64e6}] 1e-9
} -result 1

test cpu-seconds "user and system time of the shell's children" -body {
    model::cpu_seconds [runs::slurp [file join $cases times.txt]]
} -result 62.75

# agreement is a magnitude in either order
test agreement-model-lower "model below the transistors" -body {
    format %.3f [model::agreement 75.911 76.674]
} -result 0.763

test agreement-model-higher "model above the transistors" -body {
    format %.3f [model::agreement 76.674 75.911]
} -result 0.763

# printed figures and units
test printed-model "efficiency from the Icarus output" -body {
    model::printed [runs::slurp [file join $cases model_run.log]] model_efficiency_pct
} -result 75.911

test param-line-prefix "parameters in the unit that suits them" -body {
    list [model::param_line T_DT 7.1409e-10] [model::param_line Q_G 1.34195e-11] \
        [model::param_line V_ZCD -0.24077] [model::param_line A_EA 11165]
} -result {{param_T_DT_ns = 0.71409} {param_Q_G_pc = 13.419} {param_V_ZCD_mv = -240.77} {param_A_EA = 11165}}

# inputs that must fail
test printed-garbled "a garbled efficiency fails" -body {
    model::printed [runs::slurp [file join $cases model_garbled.log]] model_efficiency_pct
} -returnCodes error -match glob -result "*not a number*"

test printed-missing "a missing figure fails" -body {
    model::printed [runs::slurp [file join $cases model_garbled.log]] model_segments
} -returnCodes error -match glob -result "*no model_segments*"

test parameters-missing "a segment log without R_LS fails" -body {
    model::parameters [logs segment segment_missing.log] 3.3
} -returnCodes error -match glob -result "*no r_ls_ohm*"

test parameters-sign "a high side with its drop the wrong way fails" -body {
    model::parameters [logs segment segment_negative.log] 3.3
} -returnCodes error -match glob -result "*R_HS*not above zero*"

test parameters-avdd-sign "an AVDD current the wrong way fails" -body {
    model::parameters [logs control control_avdd_sign.log] 3.3
} -returnCodes error -match glob -result "*I_AVDD*not above zero*"

test parameters-garbled "a garbled ZCD level fails" -body {
    model::parameters [logs zcd zcd_garbled.log] 3.3
} -returnCodes error -match glob -result "*not a number*"

test parameters-failed-run "a stage run with an error fails" -body {
    model::parameters [logs stage stage_failed.log] 3.3
} -returnCodes error -match glob -result "*stage run failed*"

test parameters-no-log "a block without its log fails" -body {
    set logs [logs]
    dict unset logs control
    model::parameters $logs 3.3
} -returnCodes error -match glob -result "*no log of the control run*"

test zcd-swapped "slopes given the wrong way round fail" -body {
    model::zcd -0.05 1e8 -0.23 1e7
} -returnCodes error -match glob -result "*fast slope*"

test zcd-negative-delay "a fast run that trips before the slow one fails" -body {
    model::zcd -0.05 1e7 -0.23 1e8
} -returnCodes error -match glob -result "*delay*not above zero*"

test cpu-seconds-short "times with the children's line missing fail" -body {
    model::cpu_seconds [runs::slurp [file join $cases times_short.txt]]
} -returnCodes error -match glob -result "*cannot read the CPU times*"

test dead-time-none "no time below -0.3 V fails" -body {
    model::dead_time 0 0 0.1
} -returnCodes error -match glob -result "*not above zero*"

test zcd-vout-term-order "outputs given the wrong way round fail" -body {
    model::zcd_vout_term -0.24 -0.168 1.2 1.8
} -returnCodes error -match glob -result "*not in order*"

test parameters-no-blanking "a ZCD log without the blanking run fails" -body {
    model::parameters [logs zcd zcd_no_blank.log] 3.3
} -returnCodes error -match glob -result "*no blank_s*"

# report and set the exit status
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
