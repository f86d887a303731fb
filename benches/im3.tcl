# ---------------------------------------------------------------------------
# im3.tcl   Third-order intermodulation from the two-tone run
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
}
set table [measure::read_wrdata [file join $env(SIGNOFF_DIR) im3_out.txt]]
set time [dict get $table scale]
set output [lindex [dict get $table columns] 0]

# Run timing of im3.sp
set window_start 2e-6
set window_end 5e-6

foreach frequency {4e6 5e6 6e6 7e6} {
    lappend amplitudes [measure::tone_amplitude $time $output $frequency \
        $window_start $window_end]
}
lassign $amplitudes low first second high

puts [format "im3_dbc = %.2f" [measure::im3_dbc $first $second $low $high]]
puts [format "fund_ua = %.4f" [expr {1e6 * min($first, $second)}]]
