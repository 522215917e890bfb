# Final figures of the routed width_select

# read both Liberty corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

# load the routed block with its extracted parasitics
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# count the cells that carry logic and their area, leaving out fill
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] eq "CORE_SPACER"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}

# check antennas on the routed nets
set antenna [check_antennas]

# write the worst slack of each corner
set report [open $::env(FIGURES_FILE).part w]
foreach corner $::env(CORNERS) {
    puts $report [format "corner %s setup %.4f hold %.4f" $corner \
        [worst_slack -max -corner $corner] [worst_slack -min -corner $corner]]
}
puts $report "antenna $antenna"
puts $report "cells $cells"
puts $report [format "area %.1f" $area]
close $report
file rename -force $::env(FIGURES_FILE).part $::env(FIGURES_FILE)

# paths for the log
foreach corner $::env(CORNERS) {
    report_checks -path_delay max -corner $corner
    report_checks -path_delay min -corner $corner
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
