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
lassign [dict get $table columns] output released

# Release time
# The deck writes its release time beside the output, since it moves with
# the history parameter.
set release [lindex $released 0]
if {![string is double -strict $release] || $release <= 0.0} {
    error "no release time in wakeup_out.txt: $release"
}
set settle [measure::settle_time $time $output 10e6 $release 0.5 10]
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
set peak [lindex [measure::step_lobes $time $common $release 0.1] 0]
set outside [measure::time_outside $time [list $outp $outn] 1.3 $high $release]
puts [format "cm_peak_ua = %.4g" [expr {1e6 * abs($peak)}]]
puts [format "outside_compliance_us = %.4g" [expr {1e6 * $outside}]]
