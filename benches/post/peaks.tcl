# Device headroom of a whole-circuit run

source [file join [file dirname [info script]] .. .. tools runs.tcl]

set table [runs::measurements [runs::slurp [file join $env(SIGNOFF_DIR) run.log]]]
puts [format "device_margin_v = %.4f" [runs::device_margin $table]]
