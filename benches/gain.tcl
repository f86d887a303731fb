# ---------------------------------------------------------------------------
# gain.tcl   Gain law error and fine steps over the words
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
}
set table [measure::read_wrdata [file join $env(SIGNOFF_DIR) gain_words.txt]]
set codes [dict get $table scale]
set gains [lindex [dict get $table columns] 0]

# The words are written as 8 * coarse + fine, fine 0 to 6.
if {[llength $codes] != 14} {
    error "gain_words.txt holds [llength $codes] words, expected 14"
}
lassign [measure::law_error $codes $gains] error word
puts [format "error_max_db = %.4f" $error]
puts [format "error_word = %d" $word]
puts [format "fine_step_min_db = %.4f" [measure::fine_step_min $codes $gains]]
