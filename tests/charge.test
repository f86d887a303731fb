# ---------------------------------------------------------------------------
# charge.test   Known-answer tests of the edge charge measurement
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
source [file join [file dirname $testDir] tcl measure.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc Within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

# Piecewise-linear waveform on a grid of step seconds from 0 to stop,
# through the corner points {time value ...}
proc Waveform {corners step stop} {
    set times {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $step}]
        lappend times $time
        lappend values [Interpolate $corners $time]
    }
    list $times $values
}

# Steps between 0.4 and 1.6 times the mean, like an adaptive transient
proc UnevenWaveform {corners step stop seed} {
    expr {srand($seed)}
    set times {0.0}
    set time 0.0
    while {$time < $stop} {
        set time [expr {min($stop, $time + $step * (0.4 + 1.2 * rand()))}]
        lappend times $time
    }
    set values [lmap time $times {Interpolate $corners $time}]
    list $times $values
}

proc Interpolate {corners time} {
    set previousTime  [lindex $corners 0]
    set previousValue [lindex $corners 1]
    if {$time <= $previousTime} {
        return $previousValue
    }
    foreach {cornerTime cornerValue} [lrange $corners 2 end] {
        if {$time <= $cornerTime} {
            return [expr {$previousValue + ($cornerValue - $previousValue)
                * ($time - $previousTime) / ($cornerTime - $previousTime)}]
        }
        set previousTime  $cornerTime
        set previousValue $cornerValue
    }
    return $previousValue
}

# A 2 uA steady current with a pulse of the given corners added after 10 ns
proc Pulse {shape} {
    set corners {0 2e-6}
    foreach {time value} $shape {
        lappend corners [expr {10e-9 + $time}] [expr {2e-6 + $value}]
    }
    lappend corners 1e-6 2e-6
    return $corners
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test charge-1 {a 1 ns, 200 uA triangle carries 100 fC} -body {
    lassign [Waveform [Pulse {0 0 0.5e-9 200e-6 1e-9 0}] 10e-12 300e-9] times values
    lassign [measure::edge_charge $times $values 9e-9 100e-9 200e-9 250e-9] charge peak
    list [Within $charge 100e-15 1e-15] [Within $peak 200e-6 1e-6]
} -result {ok ok}

test charge-2 {a falling pulse gives a negative charge and peak} -body {
    lassign [Waveform [Pulse {0 0 0.5e-9 -200e-6 1e-9 0}] 10e-12 300e-9] times values
    lassign [measure::edge_charge $times $values 9e-9 100e-9 200e-9 250e-9] charge peak
    list [Within $charge -100e-15 1e-15] [Within $peak -200e-6 1e-6]
} -result {ok ok}

test charge-3 {a pulse that swings both ways counts its larger lobe} -body {
    set shape {0 0 0.5e-9 200e-6 1e-9 0 2e-9 -100e-6 3e-9 0}
    lassign [Waveform [Pulse $shape] 10e-12 300e-9] times values
    lassign [measure::edge_charge $times $values 9e-9 100e-9 200e-9 250e-9] charge peak
    list [Within $charge 100e-15 1e-15] [Within $peak 200e-6 1e-6]
} -result {ok ok}

test charge-4 {the same lobes in the other order give a negative charge} -body {
    set shape {0 0 1e-9 -100e-6 2e-9 0 2.5e-9 200e-6 3e-9 0}
    lassign [Waveform [Pulse $shape] 10e-12 300e-9] times values
    lassign [measure::edge_charge $times $values 9e-9 100e-9 200e-9 250e-9] charge peak
    list [Within $charge -100e-15 1e-15] [Within $peak 200e-6 1e-6]
} -result {ok ok}

test charge-5 {a pulse before the edge is not counted} -body {
    lassign [Waveform [Pulse {0 0 0.5e-9 200e-6 1e-9 0}] 10e-12 300e-9] times values
    lassign [measure::edge_charge $times $values 20e-9 100e-9 200e-9 250e-9] charge peak
    list [Within $charge 0.0 1e-18] [Within $peak 0.0 1e-12]
} -result {ok ok}

test charge-6 {a pulse after the window is not counted} -body {
    set corners [Pulse {100e-9 0 100.5e-9 200e-6 101e-9 0}]
    lassign [Waveform $corners 10e-12 300e-9] times values
    lassign [measure::edge_charge $times $values 9e-9 50e-9 200e-9 250e-9] charge peak
    list [Within $charge 0.0 1e-18] [Within $peak 0.0 1e-12]
} -result {ok ok}

test charge-7 {the steady value comes from its own window} -body {
    # 2 uA before, 12 uA after a step at 10 ns: against the later steady
    # value the step itself carries nothing.
    lassign [Waveform {0 2e-6 10e-9 2e-6 10.001e-9 12e-6 1e-6 12e-6} 10e-12 300e-9] \
        times values
    lassign [measure::edge_charge $times $values 11e-9 50e-9 200e-9 250e-9] charge peak
    list [Within $charge 0.0 1e-18] [Within $peak 0.0 1e-12]
} -result {ok ok}

test charge-8 {a steady value that is left in counts over the window} -body {
    # Steady window before the step: 10 uA over 50 ns is 500 fC.
    lassign [Waveform {0 2e-6 10e-9 2e-6 10.001e-9 12e-6 1e-6 12e-6} 10e-12 300e-9] \
        times values
    lassign [measure::edge_charge $times $values 11e-9 50e-9 0 9e-9] charge peak
    list [Within $charge 500e-15 1e-15] [Within $peak 10e-6 1e-9]
} -result {ok ok}

test charge-9 {uneven time steps give the same answer} -body {
    lassign [UnevenWaveform [Pulse {0 0 0.5e-9 200e-6 1e-9 0}] 20e-12 300e-9 7] \
        times values
    lassign [measure::edge_charge $times $values 9e-9 100e-9 200e-9 250e-9] charge peak
    list [Within $charge 100e-15 2e-15] [Within $peak 200e-6 10e-6]
} -result {ok ok}

test charge-10 {the worst of two changes is found in either order} -body {
    set corners [Pulse {0 0 0.5e-9 200e-6 1e-9 0 500e-9 0 500.5e-9 -60e-6 501e-9 0}]
    lassign [Waveform $corners 10e-12 900e-9] times values
    set charges {}
    foreach edge {9e-9 509e-9} {
        lappend charges [lindex [measure::edge_charge $times $values $edge \
            100e-9 [expr {$edge + 200e-9}] [expr {$edge + 250e-9}]] 0]
    }
    set forward [measure::worst_abs_error $charges {0 0}]
    set reverse [measure::worst_abs_error [lreverse $charges] {0 0}]
    list [Within [lindex $forward 0] 100e-15 1e-15] [lindex $forward 1] \
         [Within [lindex $reverse 0] 100e-15 1e-15] [lindex $reverse 1]
} -result {ok 0 ok 1}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

set pulse [Waveform [Pulse {0 0 0.5e-9 200e-6 1e-9 0}] 10e-12 300e-9]

test charge-bad-1 {an empty waveform fails} -body {
    measure::edge_charge {} {} 9e-9 100e-9 200e-9 250e-9
} -returnCodes error -match glob -result {*is empty}

test charge-bad-2 {a garbled value fails} -body {
    lassign $pulse times values
    lset values 5 nan
    measure::edge_charge $times $values 9e-9 100e-9 200e-9 250e-9
} -returnCodes error -match glob -result {*values element 5 is not*}

test charge-bad-7 {a value that is not a number fails} -body {
    lassign $pulse times values
    lset values 5 2.0e-6x
    measure::edge_charge $times $values 9e-9 100e-9 200e-9 250e-9
} -returnCodes error -match glob -result {*values element 5 is not a number*}

test charge-bad-3 {a window that runs past the data fails} -body {
    lassign $pulse times values
    measure::edge_charge $times $values 250e-9 100e-9 200e-9 250e-9
} -returnCodes error -match glob -result {*window end*outside the data*}

test charge-bad-4 {a steady window that spans no time fails} -body {
    lassign $pulse times values
    measure::edge_charge $times $values 9e-9 100e-9 250e-9 200e-9
} -returnCodes error -match glob -result {*spans no time}

test charge-bad-5 {a window that is not positive fails} -body {
    lassign $pulse times values
    measure::edge_charge $times $values 9e-9 0 200e-9 250e-9
} -returnCodes error -match glob -result {*window is not positive*}

test charge-bad-6 {lists of unequal length fail} -body {
    lassign $pulse times values
    measure::edge_charge $times [lrange $values 1 end] 9e-9 100e-9 200e-9 250e-9
} -returnCodes error -match glob -result {*entries*}

cleanupTests
