# ---------------------------------------------------------------------------
# wordchange.tcl   Output common-mode charge of each word change
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "wordchange.tcl: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

# Word sequence and timing of wordchange.sp
set words  {0 14 0 8 9 10 11 12 13 14 13 12 11 10 9 8 0}
set gap    250e-9
set window 100e-9
set steady {200e-9 245e-9}

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
set table [measure::read_wrdata [file join $folder wordchange_cm.txt]]
set times [dict get $table scale]
set current [lindex [dict get $table columns] 0]

set table [measure::read_wrdata [file join $folder wordchange_edges.txt]]
set edges [lindex [dict get $table columns] 0]
if {[llength $edges] != [llength $words] - 1} {
    puts stderr "wordchange.tcl: [llength $edges] edges, expected\
        [expr {[llength $words] - 1}]"
    exit 1
}
foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
    if {abs($later - $earlier - $gap) > 1e-12} {
        puts stderr "wordchange.tcl: edges at $earlier and $later s are not\
            $gap s apart"
        exit 1
    }
}

# ---------------------------------------------------------------------------
# Charge and peak of each change
# ---------------------------------------------------------------------------
set charges {}
set peaks {}
set index 0
foreach edge $edges {
    set from [lindex $words $index]
    set to   [lindex $words $index+1]
    lassign $steady start stop
    lassign [measure::edge_charge $times $current $edge $window \
        [expr {$edge + $start}] [expr {$edge + $stop}]] charge peak
    puts [format "charge_%d_to_%d_fc = %.4g" $from $to [expr {$charge * 1e15}]]
    puts [format "peak_%d_to_%d_ua = %.4g" $from $to [expr {$peak * 1e6}]]
    lappend charges [expr {$charge * 1e15}]
    lappend peaks [expr {$peak * 1e6}]
    incr index
}

set zeros [lrepeat [llength $charges] 0.0]
puts [format "cm_charge_max_fc = %.4g" [lindex [measure::worst_abs_error $charges $zeros] 0]]
puts [format "cm_peak_max_ua = %.4g" [lindex [measure::worst_abs_error $peaks $zeros] 0]]
