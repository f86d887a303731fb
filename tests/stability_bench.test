# ---------------------------------------------------------------------------
# stability_bench.test   Worst loop and word of the stability bench
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set bench   [file join [file dirname $testDir] benches stability.tcl]
source [file join $testDir loop_runs.tcl]

set pi [expr {acos(-1.0)}]

# ---------------------------------------------------------------------------
# Loops of known margin
# ---------------------------------------------------------------------------

proc Within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

# k (j f/zero)^n / product of (1 + j f/pole): low-pass for n = 0, band-pass
# for n = 1
proc Loop {k zero n poles freq} {
    set gain [list $k 0.0]
    if {$n} {
        set gain [list 0.0 [expr {$k * $freq / $zero}]]
    }
    foreach pole $poles {
        set gain [CDiv $gain [list 1.0 [expr {$freq / $pole}]]]
    }
    return $gain
}

# Margin at the falling unity crossing above low, by bisection in log(f),
# with the phase written out pole by pole
proc Margin {k zero n poles low} {
    set low  [expr {log($low)}]
    set high [expr {log(1e12)}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        lassign [Loop $k $zero $n $poles [expr {exp($middle)}]] re im
        if {hypot($re, $im) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set crossing [expr {exp($low)}]
    set phase [expr {90.0 * $n}]
    foreach pole $poles {
        set phase [expr {$phase - atan($crossing / $pole) * 180.0 / $::pi}]
    }
    expr {180.0 + $phase}
}

set freqs [LogGrid 10 3e9 20]

# Shapes {k zero n poles}, and the lowest frequency of their falling crossing
set shapes {
    steady    {1000 1 0 {1e4 3e7 1e9}}
    slow      {1000 1 0 {1e4 8e6 1e9}}
    band      {3 1e6 1 {1e6 3e7 1e8}}
    narrow    {20 1e6 1 {1e6 1e7 5e7}}
    low       {0.3 1e6 1 {1e6 3e7 1e8}}
}
set crossingFloor {steady 1e5 slow 1e5 band 3e6 narrow 3e6}

proc ShapeMargin {name} {
    lassign [dict get $::shapes $name] k zero n poles
    Margin $k $zero $n $poles [dict get $::crossingFloor $name]
}

# One run folder of trim 15: the follower loops in common mode take band
# and every other loop steady, except the cases in changes, a dict from
# {probe coarse fine} to a shape
proc WriteRun {dir changes} {
    file mkdir $dir
    foreach probe {pc pf pcc pfc ps pccm pfcm} {
        set default [expr {$probe in {pccm pfcm} ? "band" : "steady"}]
        foreach coarse {0 1} {
            foreach fine {0 1 2 3 4 5 6} {
                set shape $default
                if {[dict exists $changes [list $probe $coarse $fine]]} {
                    set shape [dict get $changes [list $probe $coarse $fine]]
                }
                lassign [dict get $::shapes $shape] k zero n poles
                set gains [lmap freq $::freqs {Loop $k $zero $n $poles $freq}]
                set base [file join $dir loop_${probe}_c${coarse}_f${fine}_t1]
                WriteLoopRuns $gains $::freqs ${base}_r1.txt ${base}_r2.txt
            }
        }
    }
}

proc RunBench {dir} {
    set ::env(SIGNOFF_DIR) $dir
    set figures [dict create]
    foreach line [split [exec [info nameofexecutable] $::bench 15 2>@1] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Worst of both modes
# ---------------------------------------------------------------------------

test stability_bench-1.1 {differential mode worst, at coarse 1 fine 3} -setup {
    set dir [file join [temporaryDirectory] stability_dm]
    WriteRun $dir {{pc 1 3} slow}
} -body {
    set figures [RunBench $dir]
    list [Within [dict get $figures loop_pm_deg] [ShapeMargin slow] 0.5] \
        [dict get $figures loop_pm_coarse] [dict get $figures loop_pm_fine] \
        [Within [dict get $figures coarse_loop_pm_deg] [ShapeMargin slow] 0.5] \
        [Within [dict get $figures follower_cm_pm_deg] [ShapeMargin band] 0.5]
} -cleanup {
    file delete -force $dir
} -result {ok 1 3 ok ok}

test stability_bench-1.2 {common mode worst, at coarse 0 fine 5} -setup {
    set dir [file join [temporaryDirectory] stability_cm]
    WriteRun $dir {{pfcm 0 5} narrow}
} -body {
    set figures [RunBench $dir]
    list [Within [dict get $figures loop_pm_deg] [ShapeMargin narrow] 0.5] \
        [dict get $figures loop_pm_coarse] [dict get $figures loop_pm_fine] \
        [dict get $figures follower_cm_coarse] [dict get $figures follower_cm_fine] \
        [Within [dict get $figures fine_loop_pm_deg] [ShapeMargin steady] 0.5]
} -cleanup {
    file delete -force $dir
} -result {ok 0 5 0 5 ok}

test stability_bench-1.3 {both worst, the common mode lower} -setup {
    set dir [file join [temporaryDirectory] stability_both]
    WriteRun $dir {{pf 0 2} slow {pccm 1 6} narrow}
} -body {
    set figures [RunBench $dir]
    list [expr {[ShapeMargin narrow] < [ShapeMargin slow]}] \
        [Within [dict get $figures loop_pm_deg] [ShapeMargin narrow] 0.5] \
        [dict get $figures loop_pm_coarse] [dict get $figures loop_pm_fine]
} -cleanup {
    file delete -force $dir
} -result {1 ok 1 6}

test stability_bench-1.4 {common mode that never reaches 1 counts as 180 deg} -setup {
    set dir [file join [temporaryDirectory] stability_low]
    set changes {}
    foreach probe {pccm pfcm} {
        foreach coarse {0 1} {
            foreach fine {0 1 2 3 4 5 6} {
                dict set changes [list $probe $coarse $fine] low
            }
        }
    }
    WriteRun $dir $changes
} -body {
    set figures [RunBench $dir]
    list [dict get $figures follower_cm_pm_deg] \
        [Within [dict get $figures loop_pm_deg] [ShapeMargin steady] 0.5]
} -cleanup {
    file delete -force $dir
} -result {180 ok}

# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

test stability_bench-2.1 {missing run of one word fails} -setup {
    set dir [file join [temporaryDirectory] stability_missing]
    WriteRun $dir {}
    file delete [file join $dir loop_pfcm_c1_f6_t1_r2.txt]
} -body {
    RunBench $dir
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {*loop_pfcm_c1_f6_t1_r2.txt*}

test stability_bench-2.2 {garbled run fails} -setup {
    set dir [file join [temporaryDirectory] stability_garbled]
    WriteRun $dir {}
    set channel [open [file join $dir loop_pc_c0_f4_t1_r1.txt] a]
    puts $channel " 1.0e9 nan 1.0e9 0.0 1.0e9 0.0 1.0e9 0.0"
    close $channel
} -body {
    RunBench $dir
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {*loop_pc_c0_f4_t1_r1.txt*}

test stability_bench-2.3 {trim code other than 15 or 0 fails} -body {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    exec [info nameofexecutable] $bench 8 2>@1
} -returnCodes error -match glob -result {*usage*}

cleanupTests
