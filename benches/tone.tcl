# ---------------------------------------------------------------------------
# tone.tcl   Tone gain error and output common mode
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)

# Run timing of tone.sp
set frequency 1e6
set window_start 2e-6
set window_end 4e-6

# ---------------------------------------------------------------------------
# Gain at both ends of the range
# ---------------------------------------------------------------------------
set measured {}
set ideal {}
foreach {name coarse fine} {tone_min.txt 0 0 tone_max.txt 1 6} {
    set table [measure::read_wrdata [file join $folder $name]]
    set time [dict get $table scale]
    lassign [dict get $table columns] output input
    set output_amplitude [measure::tone_amplitude $time $output $frequency \
        $window_start $window_end]
    set input_amplitude [measure::tone_amplitude $time $input $frequency \
        $window_start $window_end]
    lappend measured [expr {20.0 * log10($output_amplitude / $input_amplitude)}]
    lappend ideal [measure::ideal_gain_db $coarse $fine]
}
lassign [measure::worst_abs_error $measured $ideal] error index
puts [format "gain_error_max_db = %.4f" $error]

# ---------------------------------------------------------------------------
# Output common mode
# ---------------------------------------------------------------------------
set table [measure::read_wrdata [file join $folder tone_cm.txt]]
set means [lindex [dict get $table columns] 0]
if {[llength $means] != 2} {
    error "tone_cm.txt holds [llength $means] words, expected 2"
}
lassign [measure::worst_abs_error $means {0 0}] worst index
puts [format "out_cm_ua = %.4f" $worst]
