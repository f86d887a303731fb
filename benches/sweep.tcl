# ---------------------------------------------------------------------------
# sweep.tcl   Gain law and fine clamp from the word sweep
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)
set frequency 1e6
set periods 2

set table [measure::read_wrdata [file join $folder sweep_out.txt]]
set time [dict get $table scale]
lassign [dict get $table columns] output input

set table [measure::read_wrdata [file join $folder sweep_windows.txt]]
set codes [dict get $table scale]
set starts [lindex [dict get $table columns] 0]
if {[llength $codes] != 16} {
    error "sweep_windows.txt holds [llength $codes] words, expected 16"
}

# ---------------------------------------------------------------------------
# Gain per word
# ---------------------------------------------------------------------------
set measured {}
set ideal {}
foreach code $codes start $starts {
    set word [expr {int(round($code))}]
    set stop [expr {$start + $periods / $frequency}]
    set output_amplitude [measure::tone_amplitude $time $output $frequency $start $stop]
    set input_amplitude [measure::tone_amplitude $time $input $frequency $start $stop]
    set gain($word) [expr {20.0 * log10($output_amplitude / $input_amplitude)}]
    lappend measured $gain($word)
    lappend ideal [measure::ideal_gain_db [expr {$word / 8}] [expr {$word % 8}]]
}
lassign [measure::worst_abs_error $measured $ideal] error index
puts [format "gain_error_max_db = %.4f" $error]

# ---------------------------------------------------------------------------
# Fine clamp, code 7 against code 6
# ---------------------------------------------------------------------------
lassign [measure::worst_abs_error [list $gain(7) $gain(15)] \
    [list $gain(6) $gain(14)]] clamp index
puts [format "clamp_error_db = %.4f" $clamp]
