# ---------------------------------------------------------------------------
# division.tcl   Worst division ratio error of each fine network
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
}
set table [measure::read_wrdata [file join $env(SIGNOFF_DIR) division_ratios.txt]]
set codes [lmap code [dict get $table scale] {expr {int(round($code))}}]
if {$codes ne {0 1 2 3 4 5 6}} {
    error "division_ratios.txt holds codes {$codes}, expected 0 to 6"
}
set columns [dict get $table columns]
if {[llength $columns] != 4} {
    error "division_ratios.txt holds [llength $columns] columns, expected 4"
}

# Ideal O2/O3 of one network is (1+x)/(1-x), the fine stage's own gain law
set ideal [lmap code $codes {measure::ideal_gain_db 0 $code}]

# Columns: P at I_Q, P at I_M, N at I_Q, N at I_M
foreach network {p3 n3} first {0 2} {
    set worst 0.0
    foreach column [lrange $columns $first [expr {$first + 1}]] level {q m} {
        lassign [measure::worst_abs_error $column $ideal] error index
        puts [format "%s_%s_error_max_db = %.4f" $network $level $error]
        puts [format "%s_%s_worst_code = %d" $network $level [lindex $codes $index]]
        set worst [expr {max($worst, $error)}]
    }
    puts [format "%s_ratio_error_max_db = %.4f" $network $worst]
}
