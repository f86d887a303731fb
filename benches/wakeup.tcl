# ---------------------------------------------------------------------------
# wakeup.tcl   Settling and output common mode after power-down release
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

# ---------------------------------------------------------------------------
# Output common mode and compliance
# ---------------------------------------------------------------------------
# The pins are judged against 1.3 V to VDD - 1.3 V from release to the end
# of the record, with VDD read from the run itself.
set table [measure::read_wrdata [file join $env(SIGNOFF_DIR) wakeup_cm.txt]]
set time [dict get $table scale]
lassign [dict get $table columns] common outp outn supply
set high [expr {[lindex $supply 0] - 1.3}]
set peak [lindex [measure::step_lobes $time $common 1e-6 0.1] 0]
set outside [measure::time_outside $time [list $outp $outn] 1.3 $high 1e-6]
puts [format "cm_peak_ua = %.4g" [expr {1e6 * abs($peak)}]]
puts [format "outside_compliance_us = %.4g" [expr {1e6 * $outside}]]
