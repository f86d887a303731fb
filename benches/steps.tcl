# ---------------------------------------------------------------------------
# steps.tcl   Smallest fine gain step at coarse 0
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
}
set table [measure::read_wrdata [file join $env(SIGNOFF_DIR) steps_words.txt]]
set codes [dict get $table scale]
set gains [lindex [dict get $table columns] 0]

set fines {}
foreach code $codes {
    lappend fines [expr {int(round($code))}]
}
if {$fines ne {0 1 2 3 4 5 6}} {
    error "steps_words.txt holds fine codes {$fines}, expected 0 to 6"
}

# A falling step stays negative, so a non-monotonic word fails the limit.
set steps {}
foreach lower [lrange $gains 0 end-1] upper [lrange $gains 1 end] {
    lappend steps [expr {$upper - $lower}]
}
puts [format "fine_step_min_db = %.4f" [tcl::mathfunc::min {*}$steps]]
