# ---------------------------------------------------------------------------
# wakeup.tcl   Settling time after power-down release
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
}
set table [measure::read_wrdata [file join $env(SIGNOFF_DIR) wakeup_out.txt]]
set time [dict get $table scale]
set output [lindex [dict get $table columns] 0]

# pd is released at 1 us
set settle [measure::settle_time $time $output 10e6 1e-6 0.5 10]
puts [format "settle_us = %.4f" [expr {1e6 * $settle}]]
