# ---------------------------------------------------------------------------
# common_mode.test   Crossings, step lobes and compliance time
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set caseDir [file join $testDir cases]
source [file join [file dirname $testDir] tcl measure.tcl]
source [file join $testDir loop_runs.tcl]

set pi [expr {acos(-1.0)}]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc Within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

proc WithinRelative {value expected relative} {
    Within $value $expected [expr {abs($relative * $expected)}]
}

proc LinearGrid {start stop step} {
    set times {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend times [expr {$start + $k * $step}]
    }
    return $times
}

# Band-pass loop k (j f/zero) / product of (1 + j f/pole), below 1 at low
# frequency, above 1 in the band and below 1 again above it
proc BandLoop {k zero poles freq} {
    set gain [list 0.0 [expr {$k * $freq / $zero}]]
    foreach pole $poles {
        set gain [CDiv $gain [list 1.0 [expr {$freq / $pole}]]]
    }
    return $gain
}

# Unity crossing of BandLoop between low and high by bisection in log(f),
# with the margin from the phase written out pole by pole
proc BandCrossing {k zero poles low high} {
    set low  [expr {log($low)}]
    set high [expr {log($high)}]
    lassign [BandLoop $k $zero $poles [expr {exp($low)}]] re im
    set rising [expr {hypot($re, $im) < 1.0}]
    for {set n 0} {$n < 200} {incr n} {
        set middle [expr {0.5 * ($low + $high)}]
        lassign [BandLoop $k $zero $poles [expr {exp($middle)}]] re im
        if {(hypot($re, $im) < 1.0) == $rising} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set crossing [expr {exp($low)}]
    set phase 90.0
    foreach pole $poles {
        set phase [expr {$phase - atan($crossing / $pole) * 180.0 / $::pi}]
    }
    list $crossing [expr {180.0 - abs($phase - 360.0 * round($phase / 360.0))}]
}

proc BandGains {k zero poles freqs} {
    lmap freq $freqs {BandLoop $k $zero $poles $freq}
}

# Probe readings of the band-pass loop
proc WriteBandRuns {k zero poles freqs run1 run2} {
    WriteLoopRuns [BandGains $k $zero $poles $freqs] $freqs $run1 $run2
}

# Damped sine a exp(-t/tau) sin(2 pi f t) after t_step on a constant base.
# Successive extrema of such a sine fall by exactly exp(-1/(2 f tau)).
proc DampedStep {times base amplitude freq ratio t_step} {
    set decay [expr {-2.0 * $freq * log($ratio)}]
    set omega [expr {2.0 * $::pi * $freq}]
    lmap time $times {
        set t [expr {$time - $t_step}]
        if {$t <= 0.0} {
            expr {$base}
        } else {
            expr {$base + $amplitude * exp(-$decay * $t) * sin($omega * $t)}
        }
    }
}

proc DampedPeak {amplitude freq ratio} {
    set decay [expr {-2.0 * $freq * log($ratio)}]
    set omega [expr {2.0 * $::pi * $freq}]
    set first [expr {atan($omega / $decay) / $omega}]
    expr {$amplitude * exp(-$decay * $first) * sin($omega * $first)}
}

# ---------------------------------------------------------------------------
# crossing_margins
# ---------------------------------------------------------------------------

test crossing_margins-1.1 {band loop has two crossings with their margins} -body {
    set freqs [LogGrid 1e3 1e10 40]
    set crossings [measure::crossing_margins $freqs \
        [BandGains 3.0 1e6 {1e6 3e7 1e8} $freqs]]
    lassign [BandCrossing 3.0 1e6 {1e6 3e7 1e8} 1e3 1e6] f1 m1
    lassign [BandCrossing 3.0 1e6 {1e6 3e7 1e8} 3e7 1e10] f2 m2
    lassign [lindex $crossings 0] g1 n1
    lassign [lindex $crossings 1] g2 n2
    list [llength $crossings] [WithinRelative $g1 $f1 0.01] [Within $n1 $m1 0.5] \
        [WithinRelative $g2 $f2 0.01] [Within $n2 $m2 0.5]
} -result {2 ok ok ok ok}

test crossing_margins-1.2 {known margins of the band loop} -body {
    lassign [BandCrossing 3.0 1e6 {1e6 3e7 1e8} 1e3 1e6] f1 m1
    lassign [BandCrossing 3.0 1e6 {1e6 3e7 1e8} 3e7 1e10] f2 m2
    list [Within $m1 110.35 0.01] [Within $m2 80.38 0.01]
} -result {ok ok}

test crossing_margins-1.3 {inverted loop gives the supplements} -body {
    set freqs [LogGrid 1e3 1e10 40]
    set gains [lmap gain [BandGains 3.0 1e6 {1e6 3e7 1e8} $freqs] {
        lassign $gain re im
        list [expr {-$re}] [expr {-$im}]
    }]
    set crossings [measure::crossing_margins $freqs $gains]
    lassign [BandCrossing 3.0 1e6 {1e6 3e7 1e8} 1e3 1e6] f1 m1
    lassign [BandCrossing 3.0 1e6 {1e6 3e7 1e8} 3e7 1e10] f2 m2
    list [Within [lindex $crossings 0 1] [expr {180.0 - $m1}] 0.5] \
        [Within [lindex $crossings 1 1] [expr {180.0 - $m2}] 0.5]
} -result {ok ok}

test crossing_margins-1.4 {loop that stays below 1 has no crossing} -body {
    set freqs [LogGrid 1e3 1e10 40]
    measure::crossing_margins $freqs [BandGains 0.5 1e6 {1e6 3e7 1e8} $freqs]
} -result {}

test crossing_margins-1.5 {phase wraps through 180 deg between points} -body {
    set crossings [measure::crossing_margins {1e6 2e6} {{-2.0 0.1} {-0.5 -0.02}}]
    list [llength $crossings] [WithinRelative [lindex $crossings 0 0] 1.414e6 0.01]
} -result {1 ok}

test crossing_margins-1.6 {margin near the wrap is small, not near 360} -body {
    set crossing [lindex [measure::crossing_margins {1e6 2e6} \
        {{-2.0 0.1} {-0.5 -0.02}}] 0]
    expr {[lindex $crossing 1] < 5.0}
} -result 1

test crossing_margins-2.1 {unequal lengths} -body {
    measure::crossing_margins {1 10 100} {{2 0} {0.5 0}}
} -returnCodes error -match glob -result {*entries*}

test crossing_margins-2.2 {garbled gain} -body {
    measure::crossing_margins {1 10} {{2 0} {0.5 x}}
} -returnCodes error -match glob -result {*not a number*}

test crossing_margins-2.3 {zero gain} -body {
    measure::crossing_margins {1 10} {{2 0} {0 0}}
} -returnCodes error -match glob -result {*zero*}

test crossing_margins-2.4 {single point} -body {
    measure::crossing_margins {1} {{2 0}}
} -returnCodes error -match glob -result {*at least 2*}

test crossing_margins-2.5 {empty input} -body {
    measure::crossing_margins {} {}
} -returnCodes error -match glob -result {*empty*}

# ---------------------------------------------------------------------------
# worst_crossing
# ---------------------------------------------------------------------------

test worst_crossing-1.1 {lowest margin last} -body {
    measure::worst_crossing {{5e6 80.0} {2e7 40.0}}
} -result {20000000.0 40.0}

test worst_crossing-1.2 {lowest margin first} -body {
    measure::worst_crossing {{2e7 40.0} {5e6 80.0}}
} -result {20000000.0 40.0}

test worst_crossing-2.1 {no crossings} -body {
    measure::worst_crossing {}
} -returnCodes error -match glob -result {*no crossings*}

test worst_crossing-2.2 {garbled crossing} -body {
    measure::worst_crossing {{5e6 80.0} {2e7}}
} -returnCodes error -match glob -result {*complex pair*}

# ---------------------------------------------------------------------------
# loop_crossings
# ---------------------------------------------------------------------------

test loop_crossings-1.1 {band loop from two probe files} -setup {
    set run1 [makeFile {} band_r1.txt]
    set run2 [makeFile {} band_r2.txt]
} -body {
    WriteBandRuns 3.0 1e6 {1e6 3e7 1e8} [LogGrid 1e3 1e10 40] $run1 $run2
    set loop [measure::loop_crossings $run1 $run2]
    lassign [BandCrossing 3.0 1e6 {1e6 3e7 1e8} 3e7 1e10] f2 m2
    lassign [measure::worst_crossing [dict get $loop crossings]] freq margin
    list [llength [dict get $loop crossings]] [WithinRelative $freq $f2 0.01] \
        [Within $margin $m2 0.5] [Within [dict get $loop peak_db] 9.24 0.05]
} -cleanup {
    removeFile band_r1.txt
    removeFile band_r2.txt
} -result {2 ok ok ok}

test loop_crossings-2.1 {missing second file} -setup {
    set run1 [makeFile {} band_r1.txt]
    set run2 [makeFile {} band_r2.txt]
} -body {
    WriteBandRuns 3.0 1e6 {1e6 3e7 1e8} [LogGrid 1e3 1e10 40] $run1 $run2
    measure::loop_crossings $run1 [file join [temporaryDirectory] no_such_run.txt]
} -cleanup {
    removeFile band_r1.txt
    removeFile band_r2.txt
} -returnCodes error -match glob -result {*no_such_run.txt*}

test loop_crossings-2.2 {garbled run} -body {
    measure::loop_crossings [file join $caseDir wrdata_garbled.txt] \
        [file join $caseDir wrdata_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test loop_crossings-2.3 {two vectors instead of four} -body {
    measure::loop_crossings [file join $caseDir wrdata_two.txt] \
        [file join $caseDir wrdata_two.txt]
} -returnCodes error -match glob -result {*exactly four vectors*}

# ---------------------------------------------------------------------------
# step_lobes
# ---------------------------------------------------------------------------

test step_lobes-1.1 {damped sine halving each lobe has four above 10 %} -body {
    set times [LinearGrid 0.0 1e-6 0.2e-9]
    set values [DampedStep $times 5e-6 3e-6 10e6 0.5 100e-9]
    lassign [measure::step_lobes $times $values 100e-9 0.1] peak lobes
    list [WithinRelative $peak [DampedPeak 3e-6 10e6 0.5] 1e-3] $lobes
} -result {ok 4}

test step_lobes-1.2 {the same sine has three above 20 %} -body {
    set times [LinearGrid 0.0 1e-6 0.2e-9]
    set values [DampedStep $times 5e-6 3e-6 10e6 0.5 100e-9]
    lindex [measure::step_lobes $times $values 100e-9 0.2] 1
} -result 3

test step_lobes-1.3 {negative sine gives a negative peak and the same count} -body {
    set times [LinearGrid 0.0 1e-6 0.2e-9]
    set values [DampedStep $times -2e-6 -3e-6 10e6 0.5 100e-9]
    lassign [measure::step_lobes $times $values 100e-9 0.1] peak lobes
    list [WithinRelative $peak [expr {-[DampedPeak 3e-6 10e6 0.5]}] 1e-3] $lobes
} -result {ok 4}

test step_lobes-1.4 {damped sine falling to 15 % per lobe has two} -body {
    set times [LinearGrid 0.0 1e-6 0.2e-9]
    set values [DampedStep $times 0.0 1e-6 10e6 0.15 100e-9]
    lindex [measure::step_lobes $times $values 100e-9 0.1] 1
} -result 2

test step_lobes-1.5 {monotonic rise has one lobe} -body {
    set times [LinearGrid 0.0 1e-6 1e-9]
    set values [lmap time $times {
        expr {$time <= 100e-9 ? 1e-6 : 1e-6 + 3e-6 * (1.0 - exp(-($time - 100e-9) / 50e-9))}
    }]
    lassign [measure::step_lobes $times $values 100e-9 0.1] peak lobes
    list [WithinRelative $peak 3e-6 1e-6] $lobes
} -result {ok 1}

test step_lobes-1.6 {monotonic fall has one negative lobe} -body {
    set times [LinearGrid 0.0 1e-6 1e-9]
    set values [lmap time $times {
        expr {$time <= 100e-9 ? 0.0 : -3e-6 * (1.0 - exp(-($time - 100e-9) / 50e-9))}
    }]
    lassign [measure::step_lobes $times $values 100e-9 0.1] peak lobes
    list [WithinRelative $peak -3e-6 1e-6] $lobes
} -result {ok 1}

test step_lobes-1.7 {small lobes between two large ones of one sign count once} -body {
    measure::step_lobes {0 1 2 3 4 5 6} {0 0 5 -0.1 4 -0.2 0.1} 1 0.1
} -result {5.0 1}

test step_lobes-1.8 {larger lobe second gives the same peak} -body {
    list [measure::step_lobes {0 1 2 3 4} {0 0 -2 3 0.1} 1 0.1] \
        [measure::step_lobes {0 1 2 3 4} {0 0 3 -2 0.1} 1 0.1]
} -result {{3.0 2} {3.0 2}}

test step_lobes-2.1 {flat waveform} -body {
    measure::step_lobes {0 1 2 3} {1 1 1 1} 1 0.1
} -returnCodes error -match glob -result {*never leaves*}

test step_lobes-2.2 {garbled value} -body {
    measure::step_lobes {0 1 2 3} {1 1 x 1} 1 0.1
} -returnCodes error -match glob -result {*not a number*}

test step_lobes-2.3 {step time after the data} -body {
    measure::step_lobes {0 1 2 3} {0 1 2 1} 5 0.1
} -returnCodes error -match glob -result {*outside the data*}

test step_lobes-2.4 {fraction out of range} -body {
    measure::step_lobes {0 1 2 3} {0 1 2 1} 1 10
} -returnCodes error -match glob -result {*between 0 and 1*}

test step_lobes-2.5 {empty input} -body {
    measure::step_lobes {} {} 1 0.1
} -returnCodes error -match glob -result {*empty*}

test step_lobes-2.6 {missing result file} -body {
    measure::read_wrdata [file join [temporaryDirectory] no_such_cmstep.txt]
} -returnCodes error -match glob -result {*no such file*}

# ---------------------------------------------------------------------------
# time_outside
# ---------------------------------------------------------------------------

test time_outside-1.1 {ramp leaves low and high bounds} -body {
    measure::time_outside {0 10} {{0 10}} 2 7 0
} -result 5.0

test time_outside-1.2 {start inside the first excursion} -body {
    measure::time_outside {0 10} {{0 10}} 2 7 1
} -result 4.0

test time_outside-1.3 {two waveforms count their overlap once} -body {
    measure::time_outside {0 1 2 3 4} {{0 0 0 5 5} {5 5 5 5 10}} 2 7 0
} -match glob -result {3.*}

test time_outside-1.4 {sine around the middle of a narrow band} -body {
    set times [LinearGrid 0.0 1e-6 0.1e-9]
    set values [lmap time $times {expr {1.65 + sin(2.0 * $::pi * 10e6 * $time)}}]
    set fraction [expr {1.0 - 2.0 * asin(0.35) / $::pi}]
    WithinRelative [measure::time_outside $times [list $values] 1.3 2.0 0.0] \
        [expr {1e-6 * $fraction}] 1e-4
} -result ok

test time_outside-1.5 {waveform inside the band gives exactly zero} -body {
    measure::time_outside {0 1 2} {{1.5 1.7 1.6} {1.4 1.5 1.9}} 1.3 2.0 0
} -result 0.0

test time_outside-1.6 {excursion before the start is not counted} -body {
    measure::time_outside {0 1 2 3} {{0 1.5 1.5 1.5}} 1.3 2.0 1
} -result 0.0

test time_outside-2.1 {bounds swapped} -body {
    measure::time_outside {0 1} {{0 1}} 2 1 0
} -returnCodes error -match glob -result {*not below*}

test time_outside-2.2 {no waveforms} -body {
    measure::time_outside {0 1} {} 1 2 0
} -returnCodes error -match glob -result {*no waveforms*}

test time_outside-2.3 {garbled value} -body {
    measure::time_outside {0 1 2} {{0 y 1}} 1 2 0
} -returnCodes error -match glob -result {*not a number*}

test time_outside-2.4 {unequal lengths} -body {
    measure::time_outside {0 1 2} {{0 1}} 1 2 0
} -returnCodes error -match glob -result {*entries*}

test time_outside-2.5 {start after the data} -body {
    measure::time_outside {0 1 2} {{0 1 2}} 1 2 5
} -returnCodes error -match glob -result {*outside the data*}

# ---------------------------------------------------------------------------
# edge_lobes
# ---------------------------------------------------------------------------

proc TwoEdges {times first second} {
    lmap a [DampedStep $times 0.0 {*}$first 100e-9] \
         b [DampedStep $times 0.0 {*}$second 500e-9] {
        expr {$a + $b}
    }
}

# The small edge halves each lobe (1, 0.5, 0.25, 0.125 of its peak) and the
# large edge, three times its size, keeps 0.4 of each lobe (1, 0.4, 0.16,
# 0.064). Against 10 % of the large peak the small edge has two lobes and
# the large edge three; against its own peak the small edge would have four.
set smallEdge {1e-6 10e6 0.5}
set largeEdge {-3e-6 10e6 0.4}
set twoWindows {{100e-9 500e-9} {500e-9 1e-6}}

test edge_lobes-1.1 {larger edge sets the threshold of both} -body {
    set times [LinearGrid 0.0 1e-6 0.2e-9]
    set values [TwoEdges $times $smallEdge $largeEdge]
    lassign [measure::edge_lobes $times $values $twoWindows 0.1] \
        peak lobes perEdge
    lassign $perEdge small large
    list [WithinRelative $peak [expr {-[DampedPeak 3e-6 10e6 0.4]}] 1e-2] \
        $lobes [WithinRelative [lindex $small 0] [DampedPeak 1e-6 10e6 0.5] 1e-2] \
        [lindex $small 1] [lindex $large 1]
} -result {ok 3 ok 2 3}

test edge_lobes-1.2 {edges swapped give the same worst} -body {
    set times [LinearGrid 0.0 1e-6 0.2e-9]
    set values [TwoEdges $times $largeEdge $smallEdge]
    lassign [measure::edge_lobes $times $values $twoWindows 0.1] \
        peak lobes perEdge
    list [WithinRelative $peak [expr {-[DampedPeak 3e-6 10e6 0.4]}] 1e-2] \
        $lobes [lindex $perEdge 0 1] [lindex $perEdge 1 1]
} -result {ok 3 3 2}

test edge_lobes-1.3 {small edge alone is judged against its own peak} -body {
    set times [LinearGrid 0.0 1e-6 0.2e-9]
    set values [TwoEdges $times $smallEdge $largeEdge]
    lassign [measure::edge_lobes $times $values {{100e-9 500e-9}} 0.1] peak lobes
    list [WithinRelative $peak [DampedPeak 1e-6 10e6 0.5] 1e-3] $lobes
} -result {ok 4}

test edge_lobes-1.4 {a larger reference raises the threshold} -body {
    set times [LinearGrid 0.0 1e-6 0.2e-9]
    set values [TwoEdges $times $smallEdge $largeEdge]
    set reference [expr {2.0 * [DampedPeak 3e-6 10e6 0.4]}]
    lassign [measure::edge_lobes $times $values $twoWindows 0.1 $reference] \
        peak lobes perEdge
    list $lobes [lindex $perEdge 0 1] [lindex $perEdge 1 1]
} -result {2 1 2}

test edge_lobes-1.5 {a smaller reference changes nothing} -body {
    set times [LinearGrid 0.0 1e-6 0.2e-9]
    set values [TwoEdges $times $smallEdge $largeEdge]
    expr {[measure::edge_lobes $times $values $twoWindows 0.1 1e-7] eq
          [measure::edge_lobes $times $values $twoWindows 0.1]}
} -result 1

test edge_lobes-1.6 {one edge agrees with step_lobes} -body {
    set times [LinearGrid 0.0 1e-6 0.2e-9]
    set values [DampedStep $times 1e-6 2e-6 15e6 0.3 200e-9]
    lassign [measure::edge_lobes $times $values {{200e-9 1e-6}} 0.1] peak lobes
    expr {[list $peak $lobes] eq [measure::step_lobes $times $values 200e-9 0.1]}
} -result 1

test edge_lobes-2.1 {no edges} -body {
    measure::edge_lobes {0 1 2 3} {0 1 2 1} {} 0.1
} -returnCodes error -match glob -result {*empty*}

test edge_lobes-2.2 {edge that is not a pair} -body {
    measure::edge_lobes {0 1 2 3} {0 1 2 1} {{1 2 3}} 0.1
} -returnCodes error -match glob -result {*not a pair*}

test edge_lobes-2.3 {edge past the data} -body {
    measure::edge_lobes {0 1 2 3} {0 1 2 1} {{1 5}} 0.1
} -returnCodes error -match glob -result {*outside the data*}

test edge_lobes-2.4 {edge that ends before it starts} -body {
    measure::edge_lobes {0 1 2 3} {0 1 2 1} {{2 1}} 0.1
} -returnCodes error -match glob -result {*ends before*}

test edge_lobes-2.5 {garbled value} -body {
    measure::edge_lobes {0 1 2 3} {0 1 x 1} {{1 3}} 0.1
} -returnCodes error -match glob -result {*not a number*}

test edge_lobes-2.6 {garbled edge time} -body {
    measure::edge_lobes {0 1 2 3} {0 1 2 1} {{1 y}} 0.1
} -returnCodes error -match glob -result {*not a number*}

test edge_lobes-2.7 {flat window} -body {
    measure::edge_lobes {0 1 2 3 4} {0 1 1 1 1} {{2 4}} 0.1
} -returnCodes error -match glob -result {*never leaves*}

test edge_lobes-2.8 {garbled reference} -body {
    measure::edge_lobes {0 1 2 3} {0 1 2 1} {{1 3}} 0.1 z
} -returnCodes error -match glob -result {*not a number*}

test edge_lobes-2.9 {negative reference} -body {
    measure::edge_lobes {0 1 2 3} {0 1 2 1} {{1 3}} 0.1 -1e-6
} -returnCodes error -match glob -result {*negative*}

test edge_lobes-2.10 {fraction out of range} -body {
    measure::edge_lobes {0 1 2 3} {0 1 2 1} {{1 3}} 1.5
} -returnCodes error -match glob -result {*between 0 and 1*}

cleanupTests
