# ---------------------------------------------------------------------------
# steps.tcl   Fine gain steps and gain law error of one sample
# ---------------------------------------------------------------------------
# The deck writes the 14 gain words as 8 * coarse + fine. One mismatch
# sample of this bench serves both mismatch rows, and prints the ratio error
# of each stage for the sizing of a second coarse stage.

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

lassign [measure::stage_errors $codes $gains] coarse fine
puts [format "coarse_error_db = %.4f" $coarse]
puts [format "fine_error_db = %.4f" $fine]
