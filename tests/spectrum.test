# ---------------------------------------------------------------------------
# spectrum.test   Known-answer tests of spectra, settling and compression
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
source [file join [file dirname $testDir] tcl measure.tcl]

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

# Steps between 0.4 and 1.6 times the mean, like an adaptive transient
proc UnevenTimes {stop step seed} {
    expr {srand($seed)}
    set times {0.0}
    set time 0.0
    while {$time < $stop} {
        set time [expr {min($stop, $time + $step * (0.4 + 1.2 * rand()))}]
        lappend times $time
    }
    return $times
}

proc Sample {times command} {
    lmap time $times {{*}$command $time}
}

# Sum of {amplitude frequency} sines on a DC level
proc Tones {level tones time} {
    global pi
    set value $level
    foreach {amplitude frequency} $tones {
        set value [expr {$value + $amplitude * sin(2.0 * $pi * $frequency * $time)}]
    }
    return $value
}

# 1 uA at 1 MHz, plus level times exp(-(t - change)/tau) after the change
proc Decay {level tau change amplitude time} {
    global pi
    set value [expr {$amplitude * sin(2.0 * $pi * 1e6 * $time)}]
    if {$time >= $change} {
        set value [expr {$value + $level * exp(-($time - $change) / $tau)}]
    }
    return $value
}

proc TwoDecays {time} {
    expr {[Decay 0.5 20e-9 1e-6 1.0 $time] + [Decay 0.02 100e-9 1.5e-6 0.0 $time]}
}

proc Cubic {a b c x} {
    expr {$a * $x + $b * $x * $x + $c * $x * $x * $x}
}

# ---------------------------------------------------------------------------
# spectrum
# ---------------------------------------------------------------------------

set times [UnevenTimes 10e-6 2e-9 3]
set mixed [Sample $times {Tones 1.0 {3.0 1e6 0.5 3e6}}]

test spectrum-1.1 {DC level and two tones on their bins, uneven steps} -body {
    set result [measure::spectrum $times $mixed 2e-6 10e-6 1024]
    set amplitudes [dict get $result amplitudes]
    list [Within [lindex $amplitudes 0] 1.0 1e-3] [Within [lindex $amplitudes 8] 3.0 3e-3] \
        [Within [lindex $amplitudes 24] 0.5 1e-3] [Within [lindex $amplitudes 16] 0.0 1e-3]
} -result {ok ok ok ok}

test spectrum-1.2 {bins are spaced by the inverse of the record} -body {
    set freqs [dict get [measure::spectrum $times $mixed 2e-6 10e-6 1024] freqs]
    list [llength $freqs] [Within [lindex $freqs 1] 125e3 1e-3] \
        [Within [lindex $freqs end] 64e6 1.0]
} -result {513 ok ok}

test spectrum-2.1 {points not a power of 2} -body {
    measure::spectrum $times $mixed 2e-6 10e-6 1000
} -returnCodes error -result {measure::spectrum: points is not a power of 2: 1000}

test spectrum-2.2 {record past the data} -body {
    measure::spectrum $times $mixed 2e-6 11e-6 1024
} -returnCodes error -match glob -result {measure::spectrum: the record from * lies outside the data*}

test spectrum-2.3 {record spans no time} -body {
    measure::spectrum $times $mixed 2e-6 2e-6 1024
} -returnCodes error -match glob -result {measure::spectrum: the record * spans no time}

test spectrum-2.4 {garbled value} -body {
    measure::spectrum {0 1e-6 2e-6} {0 x 1} 0 2e-6 8
} -returnCodes error -result {measure::spectrum: values element 1 is not a number: "x"}

test spectrum-2.5 {empty input} -body {
    measure::spectrum {} {} 0 1e-6 8
} -returnCodes error -result {measure::spectrum: times is empty}

# ---------------------------------------------------------------------------
# thd_db
# ---------------------------------------------------------------------------

set distorted [Sample $times {Tones 0.2 {2.0 1e6 0.02 2e6 -0.02 3e6}}]

test thd_db-1.1 {two harmonics of 1 % each give -36.99 dB} -body {
    Within [measure::thd_db $times $distorted 1e6 2e-6 8 5] -36.99 0.02
} -result ok

test thd_db-1.2 {harmonics above the count are left out} -body {
    set high [Sample $times {Tones 0.0 {1.0 1e6 0.001 3e6 0.1 5e6}}]
    list [Within [measure::thd_db $times $high 1e6 2e-6 8 3] -60.0 0.05] \
        [Within [measure::thd_db $times $high 1e6 2e-6 8 5] -19.996 0.02]
} -result {ok ok}

test thd_db-1.3 {the larger harmonic counts whichever comes first} -body {
    set first  [Sample $times {Tones 0.0 {1.0 1e6 0.1 2e6 0.01 3e6}}]
    set second [Sample $times {Tones 0.0 {1.0 1e6 0.01 2e6 0.1 3e6}}]
    list [Within [measure::thd_db $times $first 1e6 2e-6 8 3] -19.957 0.02] \
        [Within [measure::thd_db $times $second 1e6 2e-6 8 3] -19.957 0.02]
} -result {ok ok}

test thd_db-2.1 {no fundamental} -body {
    measure::thd_db $times [lrepeat [llength $times] 1.0] 1e6 2e-6 8 5
} -returnCodes error -result {measure::thd_db: the fundamental is zero}

test thd_db-2.2 {cycles past the data} -body {
    measure::thd_db $times $distorted 1e6 2e-6 9 5
} -returnCodes error -match glob -result {measure::thd_db: the record * lies outside the data*}

test thd_db-2.3 {zero cycles} -body {
    measure::thd_db $times $distorted 1e6 2e-6 0 5
} -returnCodes error -result {measure::thd_db: cycles 0 lies outside 1 to 100000}

test thd_db-2.4 {garbled frequency} -body {
    measure::thd_db $times $distorted 1meg 2e-6 8 5
} -returnCodes error -result {measure::thd_db: frequency is not a number: "1meg"}

# ---------------------------------------------------------------------------
# tone_settle
# ---------------------------------------------------------------------------

set grid [UnevenTimes 4e-6 1e-9 5]

# 50 ns ln(0.5/0.01) = 195.6 ns
test tone_settle-1.1 {decaying offset settles to 1 %} -body {
    set values [Sample $grid {Decay 0.5 50e-9 1e-6 1.0}]
    Within [measure::tone_settle $grid $values 1e6 1e-6 4e-6 1 0.01] 195.6e-9 1.5e-9
} -result ok

test tone_settle-1.2 {a negative offset settles alike} -body {
    set values [Sample $grid {Decay -0.5 50e-9 1e-6 1.0}]
    Within [measure::tone_settle $grid $values 1e6 1e-6 4e-6 1 0.01] 195.6e-9 1.5e-9
} -result ok

# The tolerance is of the final amplitude, 2 uA: 50 ns ln(0.5/0.02)
test tone_settle-1.3 {the band scales with the final amplitude} -body {
    set values [Sample $grid {Decay 0.5 50e-9 1e-6 2.0}]
    Within [measure::tone_settle $grid $values 1e6 1e-6 4e-6 2 0.01] 160.9e-9 1.5e-9
} -result ok

# Second disturbance of 0.02 at 1.5 us leaves the 1 % band 100 ns ln 2 later
test tone_settle-1.4 {a large early and a small late disturbance} -body {
    set values [Sample $grid TwoDecays]
    Within [measure::tone_settle $grid $values 1e6 1e-6 4e-6 1 0.01] 569.3e-9 1.5e-9
} -result ok

test tone_settle-1.5 {a small early and a large late disturbance} -body {
    set values [Sample $grid {Decay 0.02 100e-9 1e-6 1.0}]
    set late   [Sample $grid {Decay 0.5 50e-9 1.5e-6 0.0}]
    set values [lmap a $values b $late {expr {$a + $b}}]
    Within [measure::tone_settle $grid $values 1e6 1e-6 4e-6 1 0.01] 695.6e-9 1.5e-9
} -result ok

test tone_settle-2.1 {final periods before the change} -body {
    set values [Sample $grid {Decay 0.5 50e-9 1e-6 1.0}]
    measure::tone_settle $grid $values 1e6 1e-6 1.5e-6 1 0.01
} -returnCodes error -match glob -result {measure::tone_settle: the final 1 periods start at *, not after the change at *}

test tone_settle-2.2 {record ends before settling} -body {
    set values [Sample $grid {Decay 0.5 1e-6 1e-6 1.0}]
    measure::tone_settle $grid $values 1e6 1e-6 4e-6 1 0.01
} -returnCodes error -match glob -result {measure::tone_settle: the waveform leaves the fit at *, inside the final periods, so the record ends before settling}

test tone_settle-2.3 {no tone} -body {
    measure::tone_settle $grid [lrepeat [llength $grid] 0.0] 1e6 1e-6 4e-6 1 0.01
} -returnCodes error -result {measure::tone_settle: the final amplitude is zero}

test tone_settle-2.4 {zero tolerance} -body {
    measure::tone_settle $grid [lrepeat [llength $grid] 0.5] 1e6 1e-6 4e-6 1 0
} -returnCodes error -result {measure::tone_settle: tolerance is not positive: 0.0}

test tone_settle-2.5 {change outside the data} -body {
    set values [Sample $grid {Decay 0.5 50e-9 1e-6 1.0}]
    measure::tone_settle $grid $values 1e6 -1e-6 4e-6 1 0.01
} -returnCodes error -match glob -result {measure::tone_settle: the change at * lies outside the data*}

test tone_settle-2.6 {garbled value} -body {
    measure::tone_settle {0 1e-6 2e-6} {0 1 ?} 1e6 0 2e-6 1 0.01
} -returnCodes error -result {measure::tone_settle: values element 2 is not a number: "?"}

# ---------------------------------------------------------------------------
# compression_db
# ---------------------------------------------------------------------------

set inputs {}
for {set k -6} {$k <= 6} {incr k} {
    lappend inputs [expr {0.5 * $k}]
}

# Slope 2 - 0.1 (0.5)^2 = 1.975, secant 2 - 0.9 = 1.1 at both ends
test compression_db-1.1 {odd cubic compresses alike at both ends} -body {
    set outputs [lmap x $inputs {expr {[Cubic 2.0 0.0 -0.1 $x] + 0.3}}]
    set result [measure::compression_db $inputs $outputs]
    list [Within [dict get $result slope] 1.975 1e-9] \
        [Within [dict get $result offset] 0.3 1e-9] \
        [Within [dict get $result low_db] -5.0835 1e-3] \
        [Within [dict get $result high_db] -5.0835 1e-3]
} -result {ok ok ok ok}

test compression_db-1.2 {even term compresses the low end more} -body {
    set outputs [lmap x $inputs {Cubic 2.0 0.05 -0.1 $x}]
    set result [measure::compression_db $inputs $outputs]
    list [Within [dict get $result low_db] -6.3189 1e-3] \
        [Within [dict get $result high_db] -4.0021 1e-3]
} -result {ok ok}

test compression_db-1.3 {inverted transfer, no point at zero} -body {
    set odd {-2.5 -1.5 -0.5 0.5 1.5 2.5}
    set outputs [lmap x $odd {Cubic -2.0 0.0 0.1 $x}]
    set result [measure::compression_db $odd $outputs]
    list [Within [dict get $result slope] -1.975 1e-9] \
        [Within [dict get $result high_db] [expr {20.0 * log10(1.375 / 1.975)}] 1e-6]
} -result {ok ok}

test compression_db-2.1 {inputs do not span zero} -body {
    measure::compression_db {0.5 1.0 1.5} {1 2 3}
} -returnCodes error -result {measure::compression_db: the inputs from 0.5 to 1.5 do not span zero}

test compression_db-2.2 {inputs do not rise} -body {
    measure::compression_db {-1 1 0} {1 2 3}
} -returnCodes error -result {measure::compression_db: input element 2 (0.0) does not rise}

test compression_db-2.3 {end folds back past zero} -body {
    measure::compression_db {-1 -0.5 0 0.5 1} {0.5 -1 0 1 -0.5}
} -returnCodes error -result {measure::compression_db: the output at -1.0 does not follow the sign of the slope}

test compression_db-2.4 {garbled and empty input} -body {
    list [catch {measure::compression_db {-1 0 1} {1 x 2}} message] $message \
        [catch {measure::compression_db {} {}} message] $message
} -result {1 {measure::compression_db: outputs element 1 is not a number: "x"} 1 {measure::compression_db: inputs is empty}}

cleanupTests
