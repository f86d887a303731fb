# ---------------------------------------------------------------------------
# measure.test   Known-answer tests of the measurement library
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set caseDir [file join $testDir cases]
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

proc WithinRelative {value expected relative} {
    Within $value $expected [expr {abs($relative * $expected)}]
}

proc LogGrid {start stop perDecade} {
    set freqs {}
    set count [expr {int(round(log10($stop / $start) * $perDecade))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend freqs [expr {$start * 10.0 ** (double($k) / $perDecade)}]
    }
    return $freqs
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

proc CAdd {args} {
    set re 0.0
    set im 0.0
    foreach value $args {
        lassign $value r i
        set re [expr {$re + $r}]
        set im [expr {$im + $i}]
    }
    list $re $im
}

proc CMagnitude {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc CDistance {a b} {
    lassign $a ar ai
    lassign $b br bi
    expr {hypot($ar - $br, $ai - $bi)}
}

# T = a0 / product of (1 + j f/pole)
proc PoleLoop {a0 poles freq} {
    set gain [list $a0 0.0]
    foreach pole $poles {
        set gain [CDiv $gain [list 1.0 [expr {$freq / $pole}]]]
    }
    return $gain
}

# Unity crossover and phase margin of PoleLoop by bisection in log(f)
proc PoleLoopMargin {a0 poles} {
    set low  [expr {log(1e-3 * [lindex $poles 0])}]
    set high [expr {log(1e6 * [lindex $poles end])}]
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        lassign [PoleLoop $a0 $poles [expr {exp($middle)}]] re im
        if {hypot($re, $im) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set crossing [expr {exp($low)}]
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($crossing / $pole) * 180.0 / $::pi}]
    }
    list $crossing [expr {180.0 + $phase}]
}

# ---------------------------------------------------------------------------
# read_wrdata
# ---------------------------------------------------------------------------

test read_wrdata-1.1 {scale columns removed, one column per vector} -body {
    measure::read_wrdata [file join $caseDir wrdata_two.txt]
} -result {scale {1000.0 2000.0 4000.0} columns {{1.0 0.9 0.75} {-0.25 -0.5 -1.0}}}

test read_wrdata-2.1 {missing file} -body {
    measure::read_wrdata [file join $caseDir no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

test read_wrdata-2.2 {garbled field} -body {
    measure::read_wrdata [file join $caseDir wrdata_garbled.txt]
} -returnCodes error -match glob -result {*line 2 field 2 is not a number*}

test read_wrdata-2.3 {empty file} -body {
    measure::read_wrdata [file join $caseDir wrdata_empty.txt]
} -returnCodes error -match glob -result {*no data*}

test read_wrdata-2.4 {blank lines only} -body {
    measure::read_wrdata [file join $caseDir wrdata_blank.txt]
} -returnCodes error -match glob -result {*no data*}

test read_wrdata-2.5 {ragged rows} -body {
    measure::read_wrdata [file join $caseDir wrdata_ragged.txt]
} -returnCodes error -match glob -result {*line 2: 6 fields where the first row has 4*}

test read_wrdata-2.6 {odd field count of a complex vector} -body {
    measure::read_wrdata [file join $caseDir wrdata_odd.txt]
} -returnCodes error -match glob -result {*odd number of fields*}

test read_wrdata-2.7 {repeated scale disagrees} -body {
    measure::read_wrdata [file join $caseDir wrdata_scale.txt]
} -returnCodes error -match glob -result {*line 2: scale of vector 2*}

test read_wrdata-2.8 {vector names in the first row} -body {
    measure::read_wrdata [file join $caseDir wrdata_names.txt]
} -returnCodes error -match glob -result {*line 1 field 1 is not a number*}

test read_wrdata-2.9 {sweep segments separated by a blank line} -body {
    measure::read_wrdata [file join $caseDir wrdata_segments.txt]
} -returnCodes error -match glob -result {*blank line inside the data*}

# ---------------------------------------------------------------------------
# bandwidth_3db
# ---------------------------------------------------------------------------

proc OnePole {gain fc freqs} {
    lmap freq $freqs {expr {$gain / hypot(1.0, $freq / $fc)}}
}

# Second-order low-pass with quality factor q, peaking above 0.707
proc Resonant {f0 q freqs} {
    lmap freq $freqs {
        set u [expr {$freq / $f0}]
        expr {1.0 / hypot(1.0 - $u*$u, $u / $q)}
    }
}

test bandwidth_3db-1.1 {one pole at 12.5 MHz, 20 points per decade} -body {
    set freqs [LogGrid 1e5 1e9 20]
    WithinRelative [measure::bandwidth_3db $freqs [OnePole 4.0 12.5e6 $freqs]] 12.5e6 0.01
} -result ok

test bandwidth_3db-1.2 {one pole at 12.5 MHz, 10 points per decade off the corner} -body {
    set freqs [LogGrid 1.5e5 1.5e9 10]
    WithinRelative [measure::bandwidth_3db $freqs [OnePole 0.25 12.5e6 $freqs]] 12.5e6 0.01
} -result ok

test bandwidth_3db-1.3 {peaking response crosses below the first point} -body {
    set freqs [LogGrid 1e5 1e9 20]
    set q 2.0
    set a [expr {2.0 - 1.0 / ($q * $q)}]
    set expected [expr {20e6 * sqrt(0.5 * ($a + sqrt($a * $a + 4.0)))}]
    WithinRelative [measure::bandwidth_3db $freqs [Resonant 20e6 $q $freqs]] $expected 0.01
} -result ok

test bandwidth_3db-1.4 {first of two dips, deeper dip first} -body {
    Within [measure::bandwidth_3db {1 2 3 4 5 6 7} {1.0 1.0 0.5 1.0 0.6 1.0 0.1}] \
        [expr {sqrt(6.0)}] 1e-12
} -result ok

test bandwidth_3db-1.5 {first of two dips, deeper dip last} -body {
    set fraction [expr {log(sqrt(0.5)) / log(0.6)}]
    Within [measure::bandwidth_3db {1 2 3 4 5 6 7} {1.0 1.0 0.6 1.0 0.5 1.0 0.1}] \
        [expr {exp(log(2.0) + $fraction * log(1.5))}] 1e-12
} -result ok

test bandwidth_3db-1.6 {reference is the first point, not the peak} -body {
    set fraction [expr {log(sqrt(0.5) / 0.8) / log(0.5 / 0.8)}]
    Within [measure::bandwidth_3db {1 2 3 4} {1.0 3.0 0.8 0.5}] \
        [expr {exp(log(3.0) + $fraction * log(4.0 / 3.0))}] 1e-12
} -result ok

test bandwidth_3db-2.1 {single point} -body {
    measure::bandwidth_3db {1e6} {1.0}
} -returnCodes error -match glob -result {*at least 2 points*}

test bandwidth_3db-2.2 {frequencies not rising} -body {
    measure::bandwidth_3db {1e6 2e6 2e6 4e6} {1.0 0.9 0.8 0.1}
} -returnCodes error -match glob -result {*element 2*does not rise*}

test bandwidth_3db-2.3 {zero frequency} -body {
    measure::bandwidth_3db {0 1e6 2e6} {1.0 0.9 0.1}
} -returnCodes error -match glob -result {*not positive*}

test bandwidth_3db-2.4 {negative magnitude} -body {
    measure::bandwidth_3db {1e6 2e6 3e6} {1.0 -0.9 0.1}
} -returnCodes error -match glob -result {*negative*}

test bandwidth_3db-2.5 {never crosses} -body {
    measure::bandwidth_3db {1e6 2e6 3e6} {1.0 0.9 0.8}
} -returnCodes error -match glob -result {*never falls*}

test bandwidth_3db-2.6 {unequal lengths} -body {
    measure::bandwidth_3db {1e6 2e6 3e6} {1.0 0.1}
} -returnCodes error -match glob -result {*3 entries but magnitudes has 2*}

test bandwidth_3db-2.7 {garbled value} -body {
    measure::bandwidth_3db {1e6 2e6 3e6} {1.0 0.5x 0.1}
} -returnCodes error -match glob -result {*not a number*}

test bandwidth_3db-2.8 {empty input} -body {
    measure::bandwidth_3db {} {}
} -returnCodes error -match glob -result {*empty*}

# ---------------------------------------------------------------------------
# tone_amplitude
# ---------------------------------------------------------------------------

proc Distorted {time} {
    set phase [expr {2.0 * $::pi * 1e6 * $time}]
    expr {5e-6 + 3e-6 * sin($phase + 0.3) + 1e-6 * sin(2.0 * $phase + 1.1)}
}

# 3 uA for three cycles after 0.5 us, then 6 uA. The step sits on a zero
# crossing, so the waveform stays continuous.
proc StepAfterThree {time} {
    set cycles [expr {($time - 0.5e-6) * 1e6}]
    set amplitude [expr {$cycles < 3.0 ? 3e-6 : 6e-6}]
    expr {$amplitude * sin(2.0 * $::pi * $cycles)}
}

proc TwoTones {time} {
    set phase [expr {2.0 * $::pi * 1e6 * $time}]
    expr {2e-6 * cos($phase) + 4e-6 * sin(3.0 * $phase)}
}

proc OtherTone {time} {
    expr {2e-6 * sin(2.0 * $::pi * 2e6 * $time)}
}

test tone_amplitude-1.1 {3 uA tone with DC and 2nd harmonic, uneven steps} -body {
    set times [UnevenTimes 10e-6 10e-9 11]
    WithinRelative [measure::tone_amplitude $times [Sample $times Distorted] \
        1e6 1.234e-6 7.9e-6] 3e-6 0.005
} -result ok

test tone_amplitude-1.2 {window cut to whole periods} -body {
    set times [UnevenTimes 10e-6 10e-9 12]
    WithinRelative [measure::tone_amplitude $times [Sample $times StepAfterThree] \
        1e6 0.5e-6 4.2e-6] 3e-6 0.005
} -result ok

test tone_amplitude-1.3 {cosine next to a 3rd harmonic of 4 uA} -body {
    set times [UnevenTimes 5e-6 10e-9 13]
    WithinRelative [measure::tone_amplitude $times [Sample $times TwoTones] \
        1e6 0.77e-6 4.77e-6] 2e-6 0.005
} -result ok

test tone_amplitude-1.4 {no component at the measured frequency} -body {
    set times [UnevenTimes 5e-6 10e-9 14]
    Within [measure::tone_amplitude $times [Sample $times OtherTone] \
        1e6 0.0 4e-6] 0.0 2e-8
} -result ok

test tone_amplitude-2.1 {window shorter than one period} -body {
    set times [UnevenTimes 5e-6 10e-9 15]
    measure::tone_amplitude $times [Sample $times OtherTone] 1e6 1e-6 1.9e-6
} -returnCodes error -match glob -result {*less than one period*}

test tone_amplitude-2.2 {window starts before the data} -body {
    set times [UnevenTimes 5e-6 10e-9 16]
    measure::tone_amplitude $times [Sample $times OtherTone] 1e6 -1e-6 2e-6
} -returnCodes error -match glob -result {*before the data*}

test tone_amplitude-2.3 {window ends after the data} -body {
    set times [UnevenTimes 5e-6 10e-9 17]
    measure::tone_amplitude $times [Sample $times OtherTone] 1e6 2.5e-6 6e-6
} -returnCodes error -match glob -result {*after the data*}

test tone_amplitude-2.4 {unequal lengths} -body {
    measure::tone_amplitude {0 1e-6 2e-6} {0 1} 1e6 0 1e-6
} -returnCodes error -match glob -result {*3 entries but values has 2*}

test tone_amplitude-2.5 {garbled value} -body {
    measure::tone_amplitude {0 1e-6 2e-6} {0 1 abc} 1e6 0 1e-6
} -returnCodes error -match glob -result {*values element 2 is not a number*}

test tone_amplitude-2.6 {empty input} -body {
    measure::tone_amplitude {} {} 1e6 0 1e-6
} -returnCodes error -match glob -result {*empty*}

test tone_amplitude-2.7 {time steps back} -body {
    measure::tone_amplitude {0 1e-6 0.5e-6 2e-6} {0 1 0 1} 1e6 0 1e-6
} -returnCodes error -match glob -result {*time element 2*}

test tone_amplitude-2.8 {zero frequency} -body {
    measure::tone_amplitude {0 1e-6 2e-6} {0 1 0} 0 0 1e-6
} -returnCodes error -match glob -result {*not positive*}

# ---------------------------------------------------------------------------
# cycle_amplitudes
# ---------------------------------------------------------------------------

# Amplitude set per 1 MHz cycle after 0.25 us, switched at zero crossings
proc Staircase {amplitudes time} {
    set cycles [expr {($time - 0.25e-6) * 1e6}]
    if {$cycles < 0.0} {
        return 0.0
    }
    set index [expr {min(int(floor($cycles)), [llength $amplitudes] - 1)}]
    expr {[lindex $amplitudes $index] * sin(2.0 * $::pi * $cycles)}
}

proc CheckCycles {pairs amplitudes} {
    if {[llength $pairs] != [llength $amplitudes]} {
        return "[llength $pairs] cycles, expected [llength $amplitudes]"
    }
    set k 1
    foreach pair $pairs amplitude $amplitudes {
        lassign $pair stop measured
        set result [Within $stop [expr {0.25e-6 + $k * 1e-6}] 1e-15]
        if {$result ne "ok"} {
            return "cycle $k end: $result"
        }
        set result [WithinRelative $measured $amplitude 0.005]
        if {$result ne "ok"} {
            return "cycle $k amplitude: $result"
        }
        incr k
    }
    return ok
}

test cycle_amplitudes-1.1 {rising staircase, partial last cycle dropped} -body {
    set times [UnevenTimes 4.75e-6 10e-9 21]
    set amplitudes {1e-6 2e-6 3e-6 4e-6}
    CheckCycles [measure::cycle_amplitudes $times \
        [Sample $times [list Staircase $amplitudes]] 1e6 0.25e-6] $amplitudes
} -result ok

test cycle_amplitudes-1.2 {falling staircase} -body {
    set times [UnevenTimes 4.75e-6 10e-9 22]
    set amplitudes {4e-6 3e-6 2e-6 1e-6}
    CheckCycles [measure::cycle_amplitudes $times \
        [Sample $times [list Staircase $amplitudes]] 1e6 0.25e-6] $amplitudes
} -result ok

test cycle_amplitudes-2.1 {no whole cycle after the start} -body {
    set times [UnevenTimes 1.2e-6 10e-9 23]
    measure::cycle_amplitudes $times [Sample $times OtherTone] 1e6 0.5e-6
} -returnCodes error -match glob -result {*less than one period*}

test cycle_amplitudes-2.2 {start before the data} -body {
    set times [UnevenTimes 3e-6 10e-9 24]
    measure::cycle_amplitudes $times [Sample $times OtherTone] 1e6 -0.5e-6
} -returnCodes error -match glob -result {*before the data*}

test cycle_amplitudes-2.3 {garbled value} -body {
    measure::cycle_amplitudes {0 1e-6 2e-6} {0 - 0} 1e6 0
} -returnCodes error -match glob -result {*not a number*}

test cycle_amplitudes-2.4 {empty input} -body {
    measure::cycle_amplitudes {} {} 1e6 0
} -returnCodes error -match glob -result {*empty*}

# ---------------------------------------------------------------------------
# settle_time
# ---------------------------------------------------------------------------

# 20 MHz tone released at 0.1 us. The envelope enters the 0.5 dB band
# 0.6 us after release, from below or from above.
set band [expr {10.0 ** (0.5 / 20.0)}]
set tauRising  [expr {0.6e-6 / log(1.0 / (1.0 - 1.0 / $band))}]
set tauFalling [expr {0.6e-6 / log(0.6 / ($band - 1.0))}]

proc Released {envelope time} {
    set elapsed [expr {$time - 0.1e-6}]
    if {$elapsed < 0.0} {
        return 0.0
    }
    expr {[{*}$envelope $elapsed] * sin(2.0 * $::pi * 20e6 * $elapsed)}
}

proc Rising {elapsed} {
    expr {1e-6 * (1.0 - exp(-$elapsed / $::tauRising))}
}

proc Falling {elapsed} {
    expr {1e-6 * (1.0 + 0.6 * exp(-$elapsed / $::tauFalling))}
}

proc Steady {elapsed} {
    return 1e-6
}

# Two disturbed stretches, each of two cycles, at 0.2 and 1.1 us
proc Disturbed {early late elapsed} {
    set cycle [expr {int(floor($elapsed * 20e6))}]
    if {$cycle in {4 5}} {
        return [expr {1e-6 * $early}]
    }
    if {$cycle in {22 23}} {
        return [expr {1e-6 * $late}]
    }
    return 1e-6
}

proc Ramp {elapsed} {
    expr {1e-6 * (1.0 + 1e7 * $elapsed)}
}

test settle_time-1.1 {rising envelope settles 0.6 us after release} -body {
    set times [UnevenTimes 3.1e-6 1e-9 31]
    Within [measure::settle_time $times [Sample $times {Released Rising}] \
        20e6 0.1e-6 0.5 4] 0.6e-6 50e-9
} -result ok

test settle_time-1.2 {overshoot settles 0.6 us after release} -body {
    set times [UnevenTimes 3.1e-6 1e-9 32]
    Within [measure::settle_time $times [Sample $times {Released Falling}] \
        20e6 0.1e-6 0.5 4] 0.6e-6 50e-9
} -result ok

test settle_time-1.3 {steady tone gives one cycle} -body {
    set times [UnevenTimes 2.1e-6 1e-9 33]
    Within [measure::settle_time $times [Sample $times {Released Steady}] \
        20e6 0.1e-6 0.5 4] 50e-9 1e-15
} -result ok

test settle_time-1.4 {large early and small late disturbance} -body {
    set times [UnevenTimes 3.1e-6 1e-9 34]
    Within [measure::settle_time $times [Sample $times {Released {Disturbed 0.5 0.9}}] \
        20e6 0.1e-6 0.5 4] 1.2e-6 1e-12
} -result ok

test settle_time-1.5 {small early and large late disturbance} -body {
    set times [UnevenTimes 3.1e-6 1e-9 35]
    Within [measure::settle_time $times [Sample $times {Released {Disturbed 0.9 0.5}}] \
        20e6 0.1e-6 0.5 4] 1.2e-6 1e-12
} -result ok

test settle_time-1.6 {rise above the band counts like a dip} -body {
    set times [UnevenTimes 3.1e-6 1e-9 36]
    Within [measure::settle_time $times [Sample $times {Released {Disturbed 1.0 1.1}}] \
        20e6 0.1e-6 0.5 4] 1.2e-6 1e-12
} -result ok

test settle_time-2.1 {too few cycles for the final amplitude} -body {
    set times [UnevenTimes 0.3e-6 1e-9 37]
    measure::settle_time $times [Sample $times {Released Steady}] 20e6 0.1e-6 0.5 4
} -returnCodes error -match glob -result {*4 whole cycles after release, at least 5*}

test settle_time-2.2 {zero final amplitude} -body {
    set times [UnevenTimes 1e-6 1e-9 38]
    measure::settle_time $times [lmap time $times {expr {0.0}}] 20e6 0.1e-6 0.5 4
} -returnCodes error -match glob -result {*final amplitude is zero*}

test settle_time-2.3 {record ends before the amplitude settles} -body {
    set times [UnevenTimes 1e-6 1e-9 39]
    measure::settle_time $times [Sample $times {Released Ramp}] 20e6 0.1e-6 0.5 4
} -returnCodes error -match glob -result {*ends before settling*}

test settle_time-2.4 {garbled value} -body {
    measure::settle_time {0 1e-6 2e-6} {0 1e-6 x} 20e6 0 0.5 4
} -returnCodes error -match glob -result {*not a number*}

test settle_time-2.5 {empty input} -body {
    measure::settle_time {} {} 20e6 0 0.5 4
} -returnCodes error -match glob -result {*empty*}

test settle_time-2.6 {final cycle count not an integer} -body {
    set times [UnevenTimes 1e-6 1e-9 40]
    measure::settle_time $times [Sample $times {Released Steady}] 20e6 0.1e-6 0.5 2.5
} -returnCodes error -match glob -result {*final_cycles is not an integer*}

test settle_time-2.7 {zero tolerance} -body {
    set times [UnevenTimes 1e-6 1e-9 41]
    measure::settle_time $times [Sample $times {Released Steady}] 20e6 0.1e-6 0 4
} -returnCodes error -match glob -result {*tolerance_db is not positive*}

# ---------------------------------------------------------------------------
# ideal_gain_db
# ---------------------------------------------------------------------------

set stepDb [expr {20.0 * log10(7.0)}]

test ideal_gain_db-1.1 {minimum gain} -body {
    Within [measure::ideal_gain_db 0 0] 0.0 1e-12
} -result ok

test ideal_gain_db-1.2 {coarse stage alone} -body {
    Within [measure::ideal_gain_db 1 0] $stepDb 1e-9
} -result ok

test ideal_gain_db-1.3 {fine stage at code 6} -body {
    Within [measure::ideal_gain_db 0 6] $stepDb 1e-9
} -result ok

test ideal_gain_db-1.4 {maximum gain} -body {
    Within [measure::ideal_gain_db 1 6] [expr {2.0 * $stepDb}] 1e-9
} -result ok

test ideal_gain_db-1.5 {fine code 7 acts as 6} -body {
    Within [measure::ideal_gain_db 1 7] [expr {2.0 * $stepDb}] 1e-9
} -result ok

test ideal_gain_db-1.6 {fine code 1} -body {
    Within [measure::ideal_gain_db 0 1] [expr {20.0 * log10(9.0 / 7.0)}] 1e-9
} -result ok

test ideal_gain_db-2.1 {coarse out of range} -body {
    measure::ideal_gain_db 2 0
} -returnCodes error -match glob -result {*coarse 2 lies outside*}

test ideal_gain_db-2.2 {fine out of range} -body {
    measure::ideal_gain_db 0 8
} -returnCodes error -match glob -result {*fine 8 lies outside*}

test ideal_gain_db-2.3 {negative fine code} -body {
    measure::ideal_gain_db 0 -1
} -returnCodes error -match glob -result {*fine -1 lies outside*}

test ideal_gain_db-2.4 {non-integer code} -body {
    measure::ideal_gain_db 0.5 3
} -returnCodes error -match glob -result {*not an integer*}

test ideal_gain_db-2.5 {garbled code} -body {
    measure::ideal_gain_db 1 x
} -returnCodes error -match glob -result {*not an integer*}

test ideal_gain_db-2.6 {empty code} -body {
    measure::ideal_gain_db {} 3
} -returnCodes error -match glob -result {*not an integer*}

# ---------------------------------------------------------------------------
# worst_abs_error
# ---------------------------------------------------------------------------

proc WorstIs {result value index} {
    lassign $result worst worstIndex
    if {$worstIndex != $index} {
        return "index $worstIndex, expected $index"
    }
    Within $worst $value 1e-12
}

test worst_abs_error-1.1 {worst last} -body {
    WorstIs [measure::worst_abs_error {1.0 2.0 3.0} {1.1 2.0 3.5}] 0.5 2
} -result ok

test worst_abs_error-1.2 {worst first} -body {
    WorstIs [measure::worst_abs_error {3.5 2.0 1.0} {3.0 2.0 1.1}] 0.5 0
} -result ok

test worst_abs_error-1.3 {measured below ideal counts} -body {
    WorstIs [measure::worst_abs_error {1.0 2.0} {1.3 1.9}] 0.3 0
} -result ok

test worst_abs_error-1.4 {tie goes to the first} -body {
    WorstIs [measure::worst_abs_error {1 2 3} {1.5 2 2.5}] 0.5 0
} -result ok

test worst_abs_error-2.1 {unequal lengths} -body {
    measure::worst_abs_error {1 2 3} {1 2}
} -returnCodes error -match glob -result {*3 entries but ideal has 2*}

test worst_abs_error-2.2 {empty input} -body {
    measure::worst_abs_error {} {}
} -returnCodes error -match glob -result {*empty*}

test worst_abs_error-2.3 {garbled value} -body {
    measure::worst_abs_error {1 2 3} {1 two 3}
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# law_error and fine_step_min
# ---------------------------------------------------------------------------

set allWords {0 1 2 3 4 5 6 8 9 10 11 12 13 14}
set lawGains [lmap word $allWords {
    measure::ideal_gain_db [expr {$word / 8}] [expr {$word % 8}]
}]

# Ideal table with one word moved by offset dB
proc LawTable {word offset} {
    global allWords lawGains
    set gains $lawGains
    set index [lsearch -exact $allWords $word]
    lset gains $index [expr {[lindex $gains $index] + $offset}]
    return $gains
}

test law_error-1.1 {ideal table has no error} -body {
    lassign [measure::law_error $allWords $lawGains] error word
    Within $error 0.0 1e-9
} -result ok

test law_error-1.2 {error found at maximum gain} -body {
    lassign [measure::law_error $allWords [LawTable 14 -0.7]] error word
    list [Within $error 0.7 1e-9] $word
} -result {ok 14}

test law_error-1.3 {larger of two errors, either order} -body {
    set gains [LawTable 3 0.2]
    lset gains 9 [expr {[lindex $gains 9] - 0.5}]
    lassign [measure::law_error $allWords $gains] first firstWord
    lassign [measure::law_error [lreverse $allWords] [lreverse $gains]] second secondWord
    list [Within $first 0.5 1e-9] $firstWord [Within $second 0.5 1e-9] $secondWord
} -result {ok 10 ok 10}

test law_error-1.4 {float codes as wrdata prints them} -body {
    lassign [measure::law_error {0.000000e+00 1.400000e+01} {0.0 33.0}] error word
    list [Within $error [expr {[lindex $lawGains end] - 33.0}] 1e-9] $word
} -result {ok 14}

# ---------------------------------------------------------------------------
# stage_errors
# ---------------------------------------------------------------------------

test stage_errors-1.1 {ideal table has no stage error} -body {
    lassign [measure::stage_errors $allWords $lawGains] coarse fine
    list [Within $coarse 0.0 1e-9] [Within $fine 0.0 1e-9]
} -result {ok ok}

# Word 8 is 0.3 dB short, so the coarse step is -0.3 dB; word 6 is 0.2 dB
# long, so the fine span is +0.2 dB and the coarse step is untouched.
test stage_errors-1.2 {each stage's error with its sign} -body {
    set gains [LawTable 8 -0.3]
    set index [lsearch -exact $allWords 6]
    lset gains $index [expr {[lindex $gains $index] + 0.2}]
    lassign [measure::stage_errors $allWords $gains] coarse fine
    lassign [measure::stage_errors [lreverse $allWords] [lreverse $gains]] coarseBack fineBack
    list [Within $coarse -0.3 1e-9] [Within $fine 0.2 1e-9] \
        [Within $coarseBack -0.3 1e-9] [Within $fineBack 0.2 1e-9]
} -result {ok ok ok ok}

test stage_errors-1.3 {word 0 high moves both errors down} -body {
    lassign [measure::stage_errors $allWords [LawTable 0 0.1]] coarse fine
    list [Within $coarse -0.1 1e-9] [Within $fine -0.1 1e-9]
} -result {ok ok}

test stage_errors-2.1 {word 8 missing} -body {
    measure::stage_errors {0 6} {0.0 16.9}
} -returnCodes error -match glob -result {*word 8 is missing*}

test stage_errors-2.2 {garbled gain} -body {
    measure::stage_errors {0 6 8} {0.0 sixteen 16.9}
} -returnCodes error -match glob -result {*not a number*}

test law_error-2.1 {fine code 7 is no gain word} -body {
    measure::law_error {0 7} {0.0 16.9}
} -returnCodes error -match glob -result {*word 7 is not a gain word*}

test law_error-2.2 {fractional code} -body {
    measure::law_error {0 1.5} {0.0 2.0}
} -returnCodes error -match glob -result {*not a whole number*}

test law_error-2.3 {garbled gain} -body {
    measure::law_error {0 1} {0.0 two}
} -returnCodes error -match glob -result {*not a number*}

test law_error-2.5 {gain not finite} -body {
    measure::law_error {0 1} {0.0 nan}
} -returnCodes error -match glob -result {*not finite*}

test law_error-2.6 {word given twice} -body {
    measure::law_error {0 1 1} {0.0 2.2 2.2}
} -returnCodes error -match glob -result {*word 1 appears twice*}

test law_error-2.4 {unequal lengths} -body {
    measure::law_error {0 1 2} {0.0 2.2}
} -returnCodes error -match glob -result {*3 entries but gains has 2*}

test fine_step_min-1.1 {ideal steps, smallest is the first} -body {
    Within [measure::fine_step_min $allWords $lawGains] \
        [measure::ideal_gain_db 0 1] 1e-9
} -result ok

test fine_step_min-1.2 {a falling step stays negative} -body {
    Within [measure::fine_step_min $allWords [LawTable 4 -3.0]] \
        [expr {[measure::ideal_gain_db 0 4] - 3.0 - [measure::ideal_gain_db 0 3]}] 1e-9
} -result ok

test fine_step_min-1.3 {order of the table does not matter} -body {
    set gains [LawTable 5 -1.0]
    Within [measure::fine_step_min [lreverse $allWords] [lreverse $gains]] \
        [measure::fine_step_min $allWords $gains] 1e-12
} -result ok

test fine_step_min-1.4 {coarse words do not enter} -body {
    Within [measure::fine_step_min $allWords [LawTable 9 -10.0]] \
        [measure::ideal_gain_db 0 1] 1e-9
} -result ok

test fine_step_min-2.1 {missing fine code} -body {
    measure::fine_step_min {0 1 2 4 5 6} {0 2 4 9 12 16}
} -returnCodes error -match glob -result {*no gain for fine code 3*}

test fine_step_min-2.2 {word given twice} -body {
    measure::fine_step_min {0 1 1 2 3 4 5 6} {0 2 2 4 6 9 12 16}
} -returnCodes error -match glob -result {*word 1 appears twice*}

# ---------------------------------------------------------------------------
# pick_trim
# ---------------------------------------------------------------------------

set rising  {5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
set falling [lreverse $rising]

test pick_trim-1.1 {rising bandwidths, target met exactly} -body {
    measure::pick_trim $rising 12.0
} -result 7

test pick_trim-1.2 {rising bandwidths, target between codes} -body {
    measure::pick_trim $rising 12.5
} -result 8

test pick_trim-1.3 {falling bandwidths} -body {
    measure::pick_trim $falling 12.0
} -result 0

test pick_trim-1.4 {lowest of two codes that meet the target} -body {
    measure::pick_trim {8 9 15 9 8 7 6 5 4 3 2 1 12 20 25 30} 11.0
} -result 2

test pick_trim-1.5 {no code meets the target} -body {
    measure::pick_trim $rising 21.0
} -result 15

test pick_trim-2.1 {fifteen entries} -body {
    measure::pick_trim [lrange $rising 1 end] 12.0
} -returnCodes error -match glob -result {*15 bandwidths*}

test pick_trim-2.2 {seventeen entries} -body {
    measure::pick_trim [linsert $rising 0 4] 12.0
} -returnCodes error -match glob -result {*17 bandwidths*}

test pick_trim-2.3 {garbled value} -body {
    measure::pick_trim [lreplace $rising 3 3 n/a] 12.0
} -returnCodes error -match glob -result {*element 3 is not a number*}

test pick_trim-2.4 {empty input} -body {
    measure::pick_trim {} 12.0
} -returnCodes error -match glob -result {*empty*}

# ---------------------------------------------------------------------------
# bisect_trim
# ---------------------------------------------------------------------------

proc TableBandwidth {table code} {
    lindex $table $code
}

test bisect_trim-1.1 {rising bandwidths, target met exactly} -body {
    lindex [measure::bisect_trim [list TableBandwidth $rising] 12.0] 0
} -result 7

test bisect_trim-1.2 {rising bandwidths, target between codes} -body {
    lindex [measure::bisect_trim [list TableBandwidth $rising] 12.5] 0
} -result 8

test bisect_trim-1.3 {every code meets the target} -body {
    lassign [measure::bisect_trim [list TableBandwidth $rising] 4.0] code seen
    list $code [lsort -integer [dict keys $seen]]
} -result {0 {0 1 2 4 8}}

test bisect_trim-1.4 {no code meets the target} -body {
    lassign [measure::bisect_trim [list TableBandwidth $rising] 21.0] code seen
    list $code [lsort -integer [dict keys $seen]]
} -result {15 {8 12 14 15}}

test bisect_trim-1.5 {agrees with pick_trim on a rising table} -body {
    set differ {}
    for {set tenth 40} {$tenth <= 215} {incr tenth 5} {
        set target [expr {$tenth / 10.0}]
        set code [lindex [measure::bisect_trim [list TableBandwidth $rising] $target] 0]
        if {$code != [measure::pick_trim $rising $target]} {
            lappend differ $target
        }
    }
    set differ
} -result {}

test bisect_trim-1.6 {returned code was evaluated, at most five codes} -body {
    set bad {}
    for {set tenth 40} {$tenth <= 215} {incr tenth 5} {
        lassign [measure::bisect_trim [list TableBandwidth $rising] \
            [expr {$tenth / 10.0}]] code seen
        if {![dict exists $seen $code] || [dict size $seen] > 5} {
            lappend bad $tenth
        }
    }
    set bad
} -result {}

test bisect_trim-1.7 {returns the evaluated bandwidths} -body {
    lassign [measure::bisect_trim [list TableBandwidth $rising] 12.0] code seen
    Within [dict get $seen $code] 12.0 1e-12
} -result ok

test bisect_trim-2.1 {bandwidth falling between evaluated codes} -body {
    measure::bisect_trim [list TableBandwidth {8 9 15 9 8 7 6 5 3 4 2 1 12 20 25 30}] 11.0
} -returnCodes error -match glob -result {*bandwidth falls*}

test bisect_trim-2.2 {garbled bandwidth} -body {
    measure::bisect_trim [list TableBandwidth [lreplace $rising 8 8 n/a]] 12.0
} -returnCodes error -match glob -result {*bandwidth at code 8 is not a number*}

test bisect_trim-2.3 {garbled target} -body {
    measure::bisect_trim [list TableBandwidth $rising] fast
} -returnCodes error -match glob -result {*target is not a number*}

test bisect_trim-2.4 {evaluation that fails} -body {
    measure::bisect_trim [list error "ngspice failed"] 12.0
} -returnCodes error -result {ngspice failed}

# A hump between evaluated codes is not seen: the rule's answer here is
# code 2, and the search returns 12. The trim bench prints the evaluated
# codes so that a reader can see what was searched.
test bisect_trim-3.1 {hump between evaluated codes} -body {
    lindex [measure::bisect_trim \
        [list TableBandwidth {10 10 30 10 10 10 10 10 10 10 10 10 26 27 28 29}] 25.0] 0
} -result 2

# ---------------------------------------------------------------------------
# spread_ratio
# ---------------------------------------------------------------------------

test spread_ratio-1.1 {largest last} -body {
    Within [measure::spread_ratio {10 12 15}] 1.5 1e-12
} -result ok

test spread_ratio-1.2 {largest first} -body {
    Within [measure::spread_ratio {15 12 10}] 1.5 1e-12
} -result ok

test spread_ratio-1.3 {integer values} -body {
    Within [measure::spread_ratio {3 2}] 1.5 1e-12
} -result ok

test spread_ratio-1.4 {single value} -body {
    Within [measure::spread_ratio {7.5}] 1.0 1e-12
} -result ok

test spread_ratio-2.1 {zero value} -body {
    measure::spread_ratio {10 0 15}
} -returnCodes error -match glob -result {*not positive*}

test spread_ratio-2.2 {negative value} -body {
    measure::spread_ratio {10 -12 15}
} -returnCodes error -match glob -result {*not positive*}

test spread_ratio-2.3 {empty input} -body {
    measure::spread_ratio {}
} -returnCodes error -match glob -result {*empty*}

test spread_ratio-2.4 {garbled value} -body {
    measure::spread_ratio {10 1.2.3 15}
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# im3_dbc
# ---------------------------------------------------------------------------

set im3Expected [expr {20.0 * log10(0.02 / 0.8)}]

test im3_dbc-1.1 {larger product high, smaller tone second} -body {
    Within [measure::im3_dbc 1.0 0.8 0.01 0.02] $im3Expected 1e-9
} -result ok

test im3_dbc-1.2 {larger product low, smaller tone first} -body {
    Within [measure::im3_dbc 0.8 1.0 0.02 0.01] $im3Expected 1e-9
} -result ok

test im3_dbc-1.3 {one product absent} -body {
    Within [measure::im3_dbc 1.0 1.0 0.0 0.01] -40.0 1e-9
} -result ok

test im3_dbc-2.1 {zero fundamental} -body {
    measure::im3_dbc 1.0 0.0 0.01 0.02
} -returnCodes error -match glob -result {*fundamentals must be positive*}

test im3_dbc-2.2 {negative fundamental} -body {
    measure::im3_dbc -1.0 1.0 0.01 0.02
} -returnCodes error -match glob -result {*fundamentals must be positive*}

test im3_dbc-2.3 {negative product} -body {
    measure::im3_dbc 1.0 1.0 -0.01 0.02
} -returnCodes error -match glob -result {*must not be negative*}

test im3_dbc-2.4 {both products zero} -body {
    measure::im3_dbc 1.0 1.0 0.0 0.0
} -returnCodes error -match glob -result {*both intermodulation amplitudes are zero*}

test im3_dbc-2.5 {garbled value} -body {
    measure::im3_dbc 1.0 1.0 0.01 1e-3e
} -returnCodes error -match glob -result {*not a number*}

test im3_dbc-2.6 {empty value} -body {
    measure::im3_dbc {} 1.0 0.01 0.02
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# loop_gain_tian
# ---------------------------------------------------------------------------

# Probe readings of a loop described by its admittances at the probe,
# with y12 and y21 the two transfer terms. Its loop gain is
# (y12 + y21) / (y11 + y22).
proc ProbeReadings {y11 y12 y21 y22} {
    set sum [CAdd $y11 $y12 $y21 $y22]
    set vx1 [CDiv [CAdd $y12 $y22] $sum]
    set ip1 [CDiv [CAdd [CMul $y12 $y21] [CMul {-1.0 0.0} [CMul $y11 $y22]]] $sum]
    set vx2 [CDiv {1.0 0.0} $sum]
    set ip2 [CDiv [CAdd $y21 $y22] $sum]
    list $vx1 $ip1 $vx2 $ip2
}

test loop_gain_tian-1.1 {loaded two-port with reverse transfer} -body {
    set y11 {1e-3 2e-4}
    set y12 {0.05 -0.02}
    set y21 {-1e-5 3e-6}
    set y22 {5e-4 1e-4}
    set expected [CDiv [CAdd $y12 $y21] [CAdd $y11 $y22]]
    set measured [measure::loop_gain_tian {*}[ProbeReadings $y11 $y12 $y21 $y22]]
    Within [expr {[CDistance $measured $expected] / [CMagnitude $expected]}] 0.0 1e-9
} -result ok

test loop_gain_tian-1.2 {ideal two-pole loop simulated in ngspice} -setup {
    set runDir [file join [temporaryDirectory] tian_loop]
    file delete -force $runDir
    file mkdir $runDir
    file copy [file join $caseDir tian_loop.sp] $runDir
    set startDir [pwd]
    cd $runDir
} -body {
    exec ngspice -b tian_loop.sp > ngspice.log 2>@1
    set data [measure::read_wrdata tian_loop.txt]
    set freqs   [dict get $data scale]
    set columns [dict get $data columns]
    set gains {}
    set worst 0.0
    for {set k 0} {$k < [llength $freqs]} {incr k} {
        set readings {}
        foreach {re im} $columns {
            lappend readings [list [lindex $re $k] [lindex $im $k]]
        }
        set gain [measure::loop_gain_tian {*}$readings]
        set expected [PoleLoop 1000.0 {10e3 10e6} [lindex $freqs $k]]
        set worst [expr {max($worst,
            [CDistance $gain $expected] / [CMagnitude $expected])}]
        lappend gains $gain
    }
    lassign [measure::phase_margin $freqs $gains] crossing margin
    lassign [PoleLoopMargin 1000.0 {10e3 10e6}] expectedCrossing expectedMargin
    list [Within $worst 0.0 1e-3] [WithinRelative $crossing $expectedCrossing 0.01] \
        [Within $margin $expectedMargin 1.0]
} -cleanup {
    cd $startDir
    file delete -force $runDir
} -result {ok ok ok}

test loop_gain_tian-2.1 {three parts to a complex value} -body {
    measure::loop_gain_tian {1 0 0} {0 0} {0.5 0} {0.1 0}
} -returnCodes error -match glob -result {*vx1 is not a complex pair*}

test loop_gain_tian-2.2 {garbled value} -body {
    measure::loop_gain_tian {1 0} {0 0} {0.5 j} {0.1 0}
} -returnCodes error -match glob -result {*vx2 imaginary part is not a number*}

test loop_gain_tian-2.3 {empty value} -body {
    measure::loop_gain_tian {} {0 0} {0.5 0} {0.1 0}
} -returnCodes error -match glob -result {*vx1 is not a complex pair*}

test loop_gain_tian-2.4 {infinite loop gain} -body {
    measure::loop_gain_tian {1 0} {0 0} {0.5 0} {0 0}
} -returnCodes error -match glob -result {*infinite*}

# ---------------------------------------------------------------------------
# phase_margin
# ---------------------------------------------------------------------------

proc MarginCheck {a0 poles freqs} {
    set gains [lmap freq $freqs {PoleLoop $a0 $poles $freq}]
    lassign [measure::phase_margin $freqs $gains] crossing margin
    lassign [PoleLoopMargin $a0 $poles] expectedCrossing expectedMargin
    list [WithinRelative $crossing $expectedCrossing 0.01] \
        [Within $margin $expectedMargin 1.0]
}

test phase_margin-1.1 {two poles, 52 deg} -body {
    MarginCheck 1000.0 {10e3 10e6} [LogGrid 1e3 1e9 20]
} -result {ok ok}

test phase_margin-1.2 {two poles, 18 deg} -body {
    MarginCheck 1e4 {1e3 1e6} [LogGrid 10 1e9 20]
} -result {ok ok}

test phase_margin-1.3 {three poles, phase past -180 deg} -body {
    MarginCheck 1000.0 {1e6 1e6 1e6} [LogGrid 1e3 1e9 20]
} -result {ok ok}

test phase_margin-1.4 {first crossing is taken, not the last} -body {
    set gains {{0 -10} {0 -0.5} {0 -4} {0 -0.2} {0 -0.1}}
    lassign [measure::phase_margin {1 10 100 1000 10000} $gains] crossing margin
    list [WithinRelative $crossing [expr {10.0 ** (log(10.0) / log(20.0))}] 1e-9] \
        [Within $margin 90.0 1e-9]
} -result {ok ok}

test phase_margin-1.5 {first crossing is taken, deeper dip first} -body {
    set gains {{0 -10} {0 -0.2} {0 -4} {0 -0.5} {0 -0.1}}
    lassign [measure::phase_margin {1 10 100 1000 10000} $gains] crossing margin
    list [WithinRelative $crossing [expr {10.0 ** (log(10.0) / log(50.0))}] 1e-9] \
        [Within $margin 90.0 1e-9]
} -result {ok ok}

test phase_margin-2.1 {|T| below 1 at the first point} -body {
    measure::phase_margin {1 10 100} {{0.5 0} {0.2 0} {0.1 0}}
} -returnCodes error -match glob -result {*below 1 at the first frequency*}

test phase_margin-2.2 {|T| never crosses 1} -body {
    measure::phase_margin {1 10 100} {{50 0} {20 -5} {2 -1}}
} -returnCodes error -match glob -result {*never falls through 1*}

test phase_margin-2.3 {unequal lengths} -body {
    measure::phase_margin {1 10 100} {{50 0} {0.2 0}}
} -returnCodes error -match glob -result {*3 entries but loop gains has 2*}

test phase_margin-2.4 {garbled complex value} -body {
    measure::phase_margin {1 10 100} {{50 0} {0.2} {0.1 0}}
} -returnCodes error -match glob -result {*element 1 is not a complex pair*}

test phase_margin-2.5 {empty input} -body {
    measure::phase_margin {} {}
} -returnCodes error -match glob -result {*empty*}

test phase_margin-2.6 {frequencies not rising} -body {
    measure::phase_margin {1 10 5} {{50 0} {2 0} {0.1 0}}
} -returnCodes error -match glob -result {*does not rise*}

# ---------------------------------------------------------------------------
# loop_margin
# ---------------------------------------------------------------------------

# Writes the two probe runs of a pole loop as wrdata files. The loop is
# carried by y21 between two real loads, so T = y21 / (y11 + y22).
proc WriteProbeRuns {a0 poles freqs run1 run2} {
    set y11 {1e-3 0.0}
    set y22 {5e-4 0.0}
    set first  [open $run1 w]
    set second [open $run2 w]
    foreach freq $freqs {
        set y21 [CMul [PoleLoop $a0 $poles $freq] {1.5e-3 0.0}]
        lassign [ProbeReadings $y11 {0.0 0.0} $y21 $y22] vx1 ip1 vx2 ip2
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

test loop_margin-1.1 {two-pole loop from two probe files} -setup {
    set run1 [makeFile {} margin_r1.txt]
    set run2 [makeFile {} margin_r2.txt]
} -body {
    WriteProbeRuns 1000.0 {10e3 10e6} [LogGrid 1e3 1e9 20] $run1 $run2
    set loop [measure::loop_margin $run1 $run2]
    lassign [PoleLoopMargin 1000.0 {10e3 10e6}] crossing margin
    list [WithinRelative [dict get $loop crossover_hz] $crossing 0.01] \
        [Within [dict get $loop pm_deg] $margin 1.0] \
        [Within [dict get $loop low_gain_db] \
            [expr {20.0 * log10(1000.0 / sqrt(1.0 + 0.01))}] 0.01]
} -cleanup {
    removeFile margin_r1.txt
    removeFile margin_r2.txt
} -result {ok ok ok}

test loop_margin-1.2 {runs swapped give another margin} -setup {
    set run1 [makeFile {} margin_r1.txt]
    set run2 [makeFile {} margin_r2.txt]
} -body {
    WriteProbeRuns 1000.0 {10e3 10e6} [LogGrid 1e3 1e9 20] $run1 $run2
    lassign [PoleLoopMargin 1000.0 {10e3 10e6}] crossing margin
    set swapped [catch {measure::loop_margin $run2 $run1} loop]
    expr {$swapped || abs([dict get $loop pm_deg] - $margin) > 5.0}
} -cleanup {
    removeFile margin_r1.txt
    removeFile margin_r2.txt
} -result 1

test loop_margin-2.1 {missing second file} -setup {
    set run1 [makeFile {} margin_r1.txt]
} -body {
    set run2 [makeFile {} margin_r2.txt]
    WriteProbeRuns 1000.0 {10e3 10e6} [LogGrid 1e3 1e9 20] $run1 $run2
    measure::loop_margin $run1 [file join [temporaryDirectory] no_such_run.txt]
} -cleanup {
    removeFile margin_r1.txt
    removeFile margin_r2.txt
} -returnCodes error -match glob -result {*no_such_run.txt*}

test loop_margin-2.2 {scales differ} -setup {
    set run1 [makeFile {} margin_r1.txt]
    set run2 [makeFile {} margin_r2.txt]
    set run3 [makeFile {} margin_r3.txt]
    set run4 [makeFile {} margin_r4.txt]
} -body {
    WriteProbeRuns 1000.0 {10e3 10e6} [LogGrid 1e3 1e9 20] $run1 $run2
    WriteProbeRuns 1000.0 {10e3 10e6} [LogGrid 2e3 1e9 20] $run3 $run4
    measure::loop_margin $run1 $run4
} -cleanup {
    removeFile margin_r1.txt
    removeFile margin_r2.txt
    removeFile margin_r3.txt
    removeFile margin_r4.txt
} -returnCodes error -match glob -result {*different frequency scales*}

test loop_margin-2.3 {garbled run} -body {
    measure::loop_margin [file join $caseDir wrdata_garbled.txt] \
        [file join $caseDir wrdata_garbled.txt]
} -returnCodes error -match glob -result {*}

test loop_margin-2.4 {two vectors instead of four} -body {
    measure::loop_margin [file join $caseDir wrdata_two.txt] \
        [file join $caseDir wrdata_two.txt]
} -returnCodes error -match glob -result {*exactly four vectors*}

# ---------------------------------------------------------------------------
# lowest
# ---------------------------------------------------------------------------

test lowest-1.1 {lowest first} -body {
    measure::lowest {40.5 61.0 55.2}
} -result {40.5 0}

test lowest-1.2 {lowest last} -body {
    measure::lowest {61.0 55.2 40.5}
} -result {40.5 2}

test lowest-1.3 {negative values, first index on ties} -body {
    measure::lowest {3.0 -12.0 7.0 -12.0}
} -result {-12.0 1}

test lowest-2.1 {empty list} -body {
    measure::lowest {}
} -returnCodes error -match glob -result {*empty*}

test lowest-2.2 {garbled value} -body {
    measure::lowest {40.5 4x 55.2}
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# peaking_db
# ---------------------------------------------------------------------------

test peaking_db-1.1 {resonance with Q = 2 peaks by 20log10(2 / sqrt(1 - 1/16))} -body {
    set freqs [LogGrid 1e5 1e9 200]
    set mags [lmap freq $freqs {
        set u [expr {$freq / 30e6}]
        expr {1.0 / sqrt((1.0 - $u * $u) ** 2 + ($u / 2.0) ** 2)}
    }]
    Within [measure::peaking_db $mags] [expr {20.0 * log10(2.0 / sqrt(1.0 - 1.0 / 16.0))}] 0.01
} -result ok

test peaking_db-1.2 {one pole does not peak} -body {
    set mags [lmap freq [LogGrid 1e5 1e9 20] {expr {1.0 / hypot(1.0, $freq / 12.5e6)}}]
    Within [measure::peaking_db $mags] 0.0 1e-12
} -result ok

test peaking_db-1.3 {highest point late and early give the same peak} -body {
    list [Within [measure::peaking_db {1.0 1.1 1.3 0.5}] [expr {20.0 * log10(1.3)}] 1e-9] \
        [Within [measure::peaking_db {1.0 1.3 1.1 0.5}] [expr {20.0 * log10(1.3)}] 1e-9]
} -result {ok ok}

test peaking_db-2.1 {empty list} -body {
    measure::peaking_db {}
} -returnCodes error -match glob -result {*empty*}

test peaking_db-2.2 {garbled value} -body {
    measure::peaking_db {1.0 x 0.5}
} -returnCodes error -match glob -result {*not a number*}

test peaking_db-2.3 {zero first magnitude} -body {
    measure::peaking_db {0.0 1.0}
} -returnCodes error -match glob -result {*must be positive*}

cleanupTests
