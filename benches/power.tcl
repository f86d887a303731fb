# ---------------------------------------------------------------------------
# power.tcl   Quiescent current of each half against the trim law
# ---------------------------------------------------------------------------
# At trim 15 the class-AB servo must hold I_Q at (8 + 15)/16 of 40 uA in
# every half, whatever the supply and corner.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "power.tcl: SIGNOFF_DIR is not set"
    exit 1
}
set path [file join $env(SIGNOFF_DIR) quiescent.txt]
if {![file readable $path]} {
    puts stderr "power.tcl: no quiescent current file $path"
    exit 1
}
set channel [open $path]
set currents [string trim [read $channel]]
close $channel
if {[llength $currents] != 4} {
    puts stderr "power.tcl: expected four quiescent currents in $path"
    exit 1
}

set expected [expr {(8 + 15) / 16.0 * 40e-6}]
set errors {}
foreach half {coarse_p coarse_n fine_p fine_n} current $currents {
    puts [format "iq_%s_ua = %.4g" $half [expr {$current * 1e6}]]
    lappend errors [expr {100.0 * ($current / $expected - 1.0)}]
}
set zeros [lrepeat [llength $errors] 0.0]
puts [format "iq_error_pct = %.4g" [lindex [measure::worst_abs_error $errors $zeros] 0]]
