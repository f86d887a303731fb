# ---------------------------------------------------------------------------
# loop_runs.tcl   Probe files of a known loop gain, for the tests
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Grid and complex arithmetic
# ---------------------------------------------------------------------------

proc LogGrid {start stop perDecade} {
    set freqs {}
    set count [expr {int(round(log10($stop / $start) * $perDecade))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend freqs [expr {$start * 10.0 ** (double($k) / $perDecade)}]
    }
    return $freqs
}

proc CMul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc CDiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi) / $norm}] [expr {($ai*$br - $ar*$bi) / $norm}]
}

# ---------------------------------------------------------------------------
# Tian probe runs
# ---------------------------------------------------------------------------

# Probe readings, as the stability bench writes them, of a loop carried by
# y21 between two real loads, so that T = y21 / (y11 + y22). gains holds
# the complex T at each frequency.
proc WriteLoopRuns {gains freqs run1 run2} {
    set y11 1e-3
    set y22 5e-4
    set first  [open $run1 w]
    set second [open $run2 w]
    foreach freq $freqs gain $gains {
        lassign [CMul $gain [list [expr {$y11 + $y22}] 0.0]] yr yi
        set sum [list [expr {$y11 + $yr + $y22}] $yi]
        set vx1 [CDiv [list $y22 0.0] $sum]
        set ip1 [CDiv [list [expr {-$y11 * $y22}] 0.0] $sum]
        set vx2 [CDiv {1.0 0.0} $sum]
        set ip2 [CDiv [list [expr {$yr + $y22}] $yi] $sum]
        set row1 {}
        set row2 {}
        foreach value [concat $vx1 $ip1] {
            append row1 [format " %.9e %.9e" $freq $value]
        }
        foreach value [concat $vx2 $ip2] {
            append row2 [format " %.9e %.9e" $freq $value]
        }
        puts $first $row1
        puts $second $row2
    }
    close $first
    close $second
}
