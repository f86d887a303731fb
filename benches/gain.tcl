# ---------------------------------------------------------------------------
# gain.tcl   Gain law error over the gain words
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
set expected {0 1 2 3 4 5 6 8 9 10 11 12 13 14}
set words {}
foreach code $codes {
    lappend words [expr {int(round($code))}]
}
if {$words ne $expected} {
    error "gain_words.txt holds words {$words}, expected {$expected}"
}

set ideal {}
foreach word $words {
    lappend ideal [measure::ideal_gain_db [expr {$word / 8}] [expr {$word % 8}]]
}
lassign [measure::worst_abs_error $gains $ideal] error index
puts [format "error_max_db = %.4f" $error]
