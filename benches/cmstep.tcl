# ---------------------------------------------------------------------------
# cmstep.tcl   Peak and lobes of the output common-mode step
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "cmstep.tcl: SIGNOFF_DIR is not set"
    exit 1
}

# The step starts at 0.3 us. Lobes count above 10 % of the peak.
set peak  0.0
set lobes 0
foreach {flag code} {1 15 0 0} {
    set table [measure::read_wrdata [file join $env(SIGNOFF_DIR) cmstep_t${flag}.txt]]
    set times [dict get $table scale]
    set cm    [lindex [dict get $table columns] 0]
    lassign [measure::step_lobes $times $cm 0.3e-6 0.1] trimPeak trimLobes
    puts [format "peak_t%d_ua = %.4g" $code [expr {1e6 * abs($trimPeak)}]]
    puts [format "lobes_t%d = %d" $code $trimLobes]
    set peak  [expr {max($peak, 1e6 * abs($trimPeak))}]
    set lobes [expr {max($lobes, $trimLobes)}]
}
puts [format "peak_ua = %.4g" $peak]
puts [format "lobes = %d" $lobes]
