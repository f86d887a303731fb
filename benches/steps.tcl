# ---------------------------------------------------------------------------
# steps.tcl   Fine gain steps and gain law error of one sample
# ---------------------------------------------------------------------------
# The deck writes the 14 gain words as 8 * coarse + fine. One mismatch
# sample of this bench serves both mismatch rows.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
}
set table [measure::read_wrdata [file join $env(SIGNOFF_DIR) steps_words.txt]]
set codes [dict get $table scale]
set gains [lindex [dict get $table columns] 0]
if {[llength $codes] != 14} {
    error "steps_words.txt holds [llength $codes] words, expected 14"
}

lassign [measure::law_error $codes $gains] error word
puts [format "fine_step_min_db = %.4f" [measure::fine_step_min $codes $gains]]
puts [format "error_max_db = %.4f" $error]
puts [format "error_word = %d" $word]
