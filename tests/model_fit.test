# ---------------------------------------------------------------------------
# model_fit.test   Known-answer tests of the stage model fit
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set root    [file dirname $testDir]
source [file join $root tcl model_fit.tcl]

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

# |G / (1 + j f/fp)| on a grid
proc OnePole {freqs gain pole} {
    lmap freq $freqs {expr {$gain / sqrt(1.0 + ($freq / $pole) ** 2)}}
}

proc WriteFile {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc ReadText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Element lines of one subcircuit, continuations joined, comments dropped,
# as a dict from instance name to its fields
proc Elements {path name} {
    set lines {}
    foreach line [split [ReadText $path] \n] {
        set line [string trim [regsub {\$.*$} $line {}]]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set elements {}
    foreach line $lines {
        set fields [string tolower [regexp -all -inline {\S+} $line]]
        switch -- [lindex $fields 0] {
            .subckt {
                set inside [expr {[lindex $fields 1] eq $name}]
            }
            .ends {
                set inside 0
            }
            default {
                if {$inside} {
                    dict set elements [lindex $fields 0] [lrange $fields 1 end]
                }
            }
        }
    }
    return $elements
}

# ---------------------------------------------------------------------------
# Gain law
# ---------------------------------------------------------------------------

test bit_x-1.1 {a gain of 7 gives x = 0.75} -body {
    Within [modelfit::bit_x 7] 0.75 1e-12
} -result ok

test bit_x-1.2 {unity gain gives x = 0} -body {
    Within [modelfit::bit_x 1] 0.0 1e-12
} -result ok

test bit_x-1.3 {the inverse gain gives the opposite sign} -body {
    Within [modelfit::bit_x [expr {1.0 / 7.0}]] -0.75 1e-12
} -result ok

test bit_x-1.4 {gain law round trip at every fine code} -body {
    set result ok
    for {set code 1} {$code < 7} {incr code} {
        set x [expr {$code / 8.0}]
        set gain [expr {(1.0 + $x) / (1.0 - $x)}]
        set check [Within [modelfit::bit_x $gain] $x 1e-12]
        if {$check ne "ok"} {
            set result "code $code: $check"
        }
    }
    set result
} -result ok

test bit_x-2.1 {zero gain refused} -body {
    modelfit::bit_x 0
} -returnCodes error -match glob -result {*must be positive*}

test bit_x-2.2 {garbled gain refused} -body {
    modelfit::bit_x 7.0x
} -returnCodes error -match glob -result {*not a finite number*}

test bit_x-2.3 {NaN gain refused} -body {
    modelfit::bit_x NaN
} -returnCodes error -match glob -result {*not a finite number*}

test bit_weight-1.1 {coarse bit at 7 gives wc = 3} -body {
    Within [modelfit::bit_weight 7 4] 3.0 1e-12
} -result ok

test bit_weight-1.2 {fine bit 0 at its ideal gain gives w0 = 1} -body {
    Within [modelfit::bit_weight [expr {9.0 / 7.0}] 8] 1.0 1e-12
} -result ok

test bit_weight-1.3 {fine bit 2 at a gain of 3 gives w2 = 4, not 2 or 8} -body {
    Within [modelfit::bit_weight 3 8] 4.0 1e-12
} -result ok

test bit_weight-1.4 {fine bit 1 at a gain of 5/3 gives w1 = 2} -body {
    Within [modelfit::bit_weight [expr {5.0 / 3.0}] 8] 2.0 1e-12
} -result ok

test bit_weight-2.1 {zero scale refused} -body {
    modelfit::bit_weight 7 0
} -returnCodes error -match glob -result {*scale must be positive*}

# ---------------------------------------------------------------------------
# Pole
# ---------------------------------------------------------------------------

test pole-1.1 {one-pole response at 35 MHz, 20 points a decade} -body {
    set freqs [LogGrid 1e5 1e9 20]
    WithinRelative [modelfit::pole_hz $freqs [OnePole $freqs 7.0 35e6]] 35e6 0.005
} -result ok

test pole-1.2 {the pole does not depend on the gain} -body {
    set freqs [LogGrid 1e5 1e9 20]
    WithinRelative [modelfit::pole_hz $freqs [OnePole $freqs 0.5 12e6]] 12e6 0.005
} -result ok

test pole-2.1 {a response that never falls 3 dB is refused} -body {
    set freqs [LogGrid 1e5 1e7 20]
    modelfit::pole_hz $freqs [OnePole $freqs 1.0 1e9]
} -returnCodes error -match glob -result {modelfit::pole_hz:*}

test pole-2.2 {a garbled magnitude is refused} -body {
    modelfit::pole_hz {1e5 1e6 1e7} {1.0 abc 0.1}
} -returnCodes error -match glob -result {modelfit::pole_hz:*}

# ---------------------------------------------------------------------------
# Stage response and input impedance
# ---------------------------------------------------------------------------

# Real and imaginary parts of (n0 + s n1) / (1 + s d1 + s^2 d2) on a grid
proc Rational {freqs n0 n1 d1 d2} {
    global pi
    set reals {}
    set imags {}
    foreach freq $freqs {
        set w [expr {2.0 * $pi * $freq}]
        set nr $n0
        set ni [expr {$n1 * $w}]
        set dr [expr {1.0 - $d2 * $w * $w}]
        set di [expr {$d1 * $w}]
        set norm [expr {$dr * $dr + $di * $di}]
        lappend reals [expr {($nr * $dr + $ni * $di) / $norm}]
        lappend imags [expr {($ni * $dr - $nr * $di) / $norm}]
    }
    list $reals $imags
}

# G / ((1 + s tau1)(1 + s tau2))
proc TwoPoles {freqs gain tau1 tau2} {
    Rational $freqs $gain 0.0 [expr {$tau1 + $tau2}] [expr {$tau1 * $tau2}]
}

proc WithinAll {values expected relative} {
    set checks [lmap value $values want $expected {WithinRelative $value $want $relative}]
    if {[lsort -unique $checks] eq "ok"} {
        return ok
    }
    return $checks
}

test two_poles-1.1 {node A and X poles of a stage recovered} -body {
    set freqs [LogGrid 1e5 1e9 20]
    lassign [TwoPoles $freqs 7.0 4e-9 1.2e-9] reals imags
    WithinAll [lrange [modelfit::two_poles $freqs $reals $imags 100e6] 0 2] \
        {7.0 4e-9 1.2e-9} 1e-6
} -result ok

test two_poles-1.2 {the larger time constant comes first in either order} -body {
    set freqs [LogGrid 1e5 1e9 20]
    lassign [Rational $freqs 1.0 0.0 5.2e-9 4.8e-18] reals imags
    set first [lrange [modelfit::two_poles $freqs $reals $imags 100e6] 1 2]
    lassign [TwoPoles $freqs 1.0 1.2e-9 4e-9] reals imags
    set second [lrange [modelfit::two_poles $freqs $reals $imags 100e6] 1 2]
    list [WithinAll $first {4e-9 1.2e-9} 1e-6] [WithinAll $second {4e-9 1.2e-9} 1e-6]
} -result {ok ok}

test two_poles-1.3 {a pole at half the frequency gives twice the time constant} -body {
    set freqs [LogGrid 1e5 1e9 20]
    lassign [TwoPoles $freqs 1.0 8e-9 1.2e-9] reals imags
    WithinRelative [lindex [modelfit::two_poles $freqs $reals $imags 100e6] 1] 8e-9 1e-6
} -result ok

test two_poles-1.4 {an inverting stage keeps its sign and its poles} -body {
    set freqs [LogGrid 1e5 1e9 20]
    lassign [TwoPoles $freqs -3.0 4e-9 1.2e-9] reals imags
    WithinAll [lrange [modelfit::two_poles $freqs $reals $imags 100e6] 0 2] \
        {-3.0 4e-9 1.2e-9} 1e-6
} -result ok

# A third pole at 300 MHz shows in the residual, and the sum of the two
# fitted time constants keeps the first moment of all three within 3 %.
test two_poles-1.5 {a third pole leaves a residual} -body {
    set freqs [LogGrid 1e5 1e9 20]
    lassign [TwoPoles $freqs 1.0 4e-9 1.2e-9] reals imags
    set thirdRe {}
    set thirdIm {}
    foreach freq $freqs re $reals im $imags {
        set product [measure::Div test [list $re $im] [list 1.0 [expr {$freq / 300e6}]]]
        lappend thirdRe [lindex $product 0]
        lappend thirdIm [lindex $product 1]
    }
    set fit [modelfit::two_poles $freqs $thirdRe $thirdIm 100e6]
    set moment [expr {4e-9 + 1.2e-9 + 1.0 / (2.0 * $pi * 300e6)}]
    list [WithinRelative [expr {[lindex $fit 1] + [lindex $fit 2]}] $moment 0.03] \
        [expr {[lindex $fit 3] > 1e-3}] \
        [expr {[lindex [modelfit::two_poles $freqs $reals $imags 100e6] 3] < 1e-6}]
} -result {ok 1 1}

test two_poles-2.1 {complex poles are refused} -body {
    set freqs [LogGrid 1e5 1e9 20]
    lassign [Rational $freqs 1.0 0.0 2e-9 4e-18] reals imags
    modelfit::two_poles $freqs $reals $imags 100e6
} -returnCodes error -match glob -result {*poles are complex*}

test two_poles-2.2 {a garbled point fails} -body {
    set freqs [LogGrid 1e5 1e9 20]
    lassign [TwoPoles $freqs 1.0 4e-9 1.2e-9] reals imags
    lset reals 5 0.9x
    modelfit::two_poles $freqs $reals $imags 100e6
} -returnCodes error -match glob -result {modelfit::two_poles: *}

test two_poles-2.3 {unequal lists fail} -body {
    set freqs [LogGrid 1e5 1e9 20]
    lassign [TwoPoles $freqs 1.0 4e-9 1.2e-9] reals imags
    modelfit::two_poles $freqs [lrange $reals 1 end] $imags 100e6
} -returnCodes error -match glob -result {*frequencies but*}

test two_poles-2.4 {too few points below fmax fail} -body {
    set freqs [LogGrid 1e5 1e9 20]
    lassign [TwoPoles $freqs 1.0 4e-9 1.2e-9] reals imags
    modelfit::two_poles $freqs $reals $imags 1.5e5
} -returnCodes error -match glob -result {*points lie below*}

test two_poles-2.5 {a response that rises is refused} -body {
    set freqs [LogGrid 1e5 1e9 20]
    lassign [Rational $freqs 1.0 0.0 -4e-9 1e-18] reals imags
    modelfit::two_poles $freqs $reals $imags 100e6
} -returnCodes error -match glob -result {*not low-pass*}

test pole_zero-1.1 {zero and pole of a follower input recovered} -body {
    set freqs [LogGrid 1e5 1e9 20]
    lassign [Rational $freqs 250.0 [expr {250.0 * 20e-9}] 6e-9 0.0] reals imags
    WithinAll [lrange [modelfit::pole_zero $freqs $reals $imags 60e6] 0 2] \
        {250.0 20e-9 6e-9} 1e-6
} -result ok

test pole_zero-1.2 {zero and pole swapped are told apart} -body {
    set freqs [LogGrid 1e5 1e9 20]
    lassign [Rational $freqs 250.0 [expr {250.0 * 6e-9}] 20e-9 0.0] reals imags
    WithinAll [lrange [modelfit::pole_zero $freqs $reals $imags 60e6] 0 2] \
        {250.0 6e-9 20e-9} 1e-6
} -result ok

test pole_zero-2.1 {a garbled point fails} -body {
    set freqs [LogGrid 1e5 1e9 20]
    lassign [Rational $freqs 250.0 [expr {250.0 * 20e-9}] 6e-9 0.0] reals imags
    lset imags 3 NaN
    modelfit::pole_zero $freqs $reals $imags 60e6
} -returnCodes error -match glob -result {modelfit::pole_zero: *}

test pole_zero-2.2 {a negative resistance fits no input} -body {
    set freqs [LogGrid 1e5 1e9 20]
    lassign [Rational $freqs -250.0 [expr {-250.0 * 20e-9}] 6e-9 0.0] reals imags
    modelfit::pole_zero $freqs $reals $imags 60e6
} -returnCodes error -match glob -result {*no positive pole and zero*}

test input_branch-1.1 {X conductance and loop branch of a known input} -body {
    WithinAll [modelfit::input_branch 250.0 20e-9 6e-9] {1.2e-3 2.8e-3 20e-9} 1e-9
} -result ok

# The branches give 1/Z back at 30 MHz.
test input_branch-1.2 {the branches have the fitted impedance} -body {
    lassign [modelfit::input_branch 250.0 20e-9 6e-9] gx gl tl
    set w [expr {2.0 * $pi * 30e6}]
    set branch [measure::Div test [list $gl 0.0] [list 1.0 [expr {$w * $tl}]]]
    set admittance [list [expr {$gx + [lindex $branch 0]}] [lindex $branch 1]]
    set impedance [measure::Div test [list 250.0 [expr {250.0 * 20e-9 * $w}]] \
        [list 1.0 [expr {6e-9 * $w}]]]
    set product [measure::Mul $admittance $impedance]
    list [Within [lindex $product 0] 1.0 1e-9] [Within [lindex $product 1] 0.0 1e-9]
} -result {ok ok}

test input_branch-2.1 {an impedance that falls is refused} -body {
    modelfit::input_branch 250.0 6e-9 20e-9
} -returnCodes error -match glob -result {*does not rise*}

test input_branch-2.2 {a garbled resistance fails} -body {
    modelfit::input_branch 25O 20e-9 6e-9
} -returnCodes error -match glob -result {*not a finite number*}

# Fine words 0 to 6 as bits {e0 d1 d2}
set fineBits {{0 0 0} {1 0 0} {0 1 0} {1 1 0} {0 0 1} {1 0 1} {0 1 1}}

test bit_terms-1.1 {capacitor array terms of the fine stage recovered} -body {
    set values [lmap bits $fineBits {
        lassign $bits e0 d1 d2
        expr {2.4e-12 - 0.3e-12 * $e0 - 0.6e-12 * $d1 - 1.2e-12 * $d2}
    }]
    WithinAll [modelfit::bit_terms $fineBits $values] {2.4e-12 -0.3e-12 -0.6e-12 -1.2e-12} 1e-9
} -result ok

test bit_terms-1.2 {two coarse words fix both terms exactly} -body {
    WithinAll [modelfit::bit_terms {{0} {1}} {2.4e-12 0.6e-12}] {2.4e-12 -1.8e-12} 1e-12
} -result ok

# Word 0 lies 0.7 off. t0 moves by 5/8 of that, the first diagonal term of
# the inverse normal matrix of the seven fine words.
test bit_terms-1.3 {an outlying word is spread by least squares} -body {
    set values [lmap bits $fineBits {expr {[lsort -unique $bits] eq "0" ? 1.7 : 1.0}}]
    WithinRelative [lindex [modelfit::bit_terms $fineBits $values] 0] [expr {1.0 + 0.7 * 5.0 / 8.0}] 1e-9
} -result ok

test bit_terms-2.1 {fewer words than terms fail} -body {
    modelfit::bit_terms {{0 0 0} {1 0 0} {0 1 0}} {1 2 3}
} -returnCodes error -match glob -result {*cannot fix*}

test bit_terms-2.2 {words that never set a bit fail} -body {
    modelfit::bit_terms {{0 0 0} {1 0 0} {0 1 0} {1 1 0}} {1 2 3 4}
} -returnCodes error -match glob -result {*do not fix every term*}

test bit_terms-2.3 {a garbled value fails} -body {
    modelfit::bit_terms {{0} {1}} {1.0 x}
} -returnCodes error -match glob -result {modelfit::bit_terms: *}

test bit_terms-2.4 {a word of the wrong width fails} -body {
    modelfit::bit_terms {{0} {1 0}} {1.0 2.0}
} -returnCodes error -match glob -result {*does not have 1 bits*}

# ---------------------------------------------------------------------------
# Odd-order transfer
# ---------------------------------------------------------------------------

# y = 3 i (1 + 0.2 (i/40u)^2) with an offset and an even term
proc Transfer {span points} {
    set inputs {}
    set outputs {}
    for {set k 0} {$k <= $points} {incr k} {
        set i [expr {-$span + 2.0 * $span * $k / $points}]
        lappend inputs $i
        lappend outputs [expr {3.0 * $i * (1.0 + 0.2 * ($i / 40e-6) ** 2)
            + 1e-7 + 5e3 * $i * $i}]
    }
    list $inputs $outputs
}

test odd_fit-1.1 {linear and cubic terms recovered} -body {
    lassign [Transfer 20e-6 20] inputs outputs
    lassign [modelfit::odd_fit $inputs $outputs] a1 a3
    list [Within $a1 3.0 1e-9] [WithinRelative [modelfit::k3_term $a1 $a3 40e-6] 0.2 1e-6]
} -result {ok ok}

test odd_fit-1.2 {a linear transfer gives k3 = 0} -body {
    set inputs {-2 -1 0 1 2}
    set outputs {-14 -7 0 7 14}
    lassign [modelfit::odd_fit $inputs $outputs] a1 a3
    list [Within $a1 7.0 1e-12] [Within [modelfit::k3_term $a1 $a3 1.0] 0.0 1e-12]
} -result {ok ok}

test odd_fit-2.1 {a sweep off centre is refused} -body {
    modelfit::odd_fit {-1 0 1 2 3} {1 2 3 4 5}
} -returnCodes error -match glob -result {*not symmetric*}

test odd_fit-2.2 {lists of unequal length are refused} -body {
    modelfit::odd_fit {-2 -1 0 1 2} {1 2 3 4}
} -returnCodes error -match glob -result {*4 outputs*}

test odd_fit-2.3 {too short a sweep is refused} -body {
    modelfit::odd_fit {-1 0 1} {-1 0 1}
} -returnCodes error -match glob -result {*at least 5 points*}

# ---------------------------------------------------------------------------
# Two-tone intermodulation
# ---------------------------------------------------------------------------

# Two tones of amplitude A at 5 and 6 MHz through y = g i (1 + k3 (i/iq)^2),
# then a delay, sampled every 1 ns from 0 to 3 us. The delay shifts every
# phasor, and the ratio must not see it.
proc TwoTones {amplitude gain k3 iq {delay 5e-9}} {
    global pi
    set times {}
    set inputs {}
    set outputs {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {1e-9 * $k}]
        set i [expr {$amplitude * (cos(2.0*$pi*5e6*$t) + cos(2.0*$pi*6e6*$t + 0.7))}]
        set d [expr {$t - $delay}]
        set u [expr {$amplitude * (cos(2.0*$pi*5e6*$d) + cos(2.0*$pi*6e6*$d + 0.7))}]
        lappend times $t
        lappend inputs $i
        lappend outputs [expr {$gain * $u * (1.0 + $k3 * ($u / $iq) ** 2)}]
    }
    list $times $inputs $outputs
}

proc Phasors {times values} {
    lmap freq {5e6 6e6 4e6 7e6} {
        modelfit::tone_phasor $times $values $freq 1e-6 3e-6
    }
}

# Returns {k3 phase_deg}
proc StageK3 {amplitude gain k3 iq} {
    lassign [TwoTones $amplitude $gain $k3 $iq] times inputs outputs
    lassign [modelfit::im3_ratio [Phasors $times $inputs] [Phasors $times $outputs]] \
        ratio phase
    set measured [measure::Magnitude [modelfit::tone_phasor $times $inputs 5e6 1e-6 3e-6]]
    list [modelfit::k3_from_im3 $ratio $measured $iq] $phase
}

test tone_phasor-1.1 {amplitude and phase of a cosine} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {1e-9 * $k}]
        lappend times $t
        lappend values [expr {2.5 * cos(2.0*$pi*5e6*$t - 0.4)}]
    }
    lassign [modelfit::tone_phasor $times $values 5e6 0.5e-6 2e-6] re im
    list [Within [expr {hypot($re, $im)}] 2.5 1e-4] [Within [expr {atan2($im, $re)}] -0.4 1e-4]
} -result {ok ok}

test tone_phasor-2.1 {a garbled sample fails} -body {
    modelfit::tone_phasor {0 1e-9 2e-9 3e-9} {0 1 x 0} 5e6 0 3e-9
} -returnCodes error -match glob -result {modelfit::tone_phasor: *}

test tone_phasor-2.2 {a window longer than the data fails} -body {
    modelfit::tone_phasor {0 1e-9 2e-9} {0 1 0} 5e6 0 1e-6
} -returnCodes error -match glob -result {modelfit::tone_phasor: *}

# 3/4 k3 (A/iq)^2 = 3/4 0.3 (2u/40u)^2, about -55 dBc
test im3_fit-1.1 {k3 of a memoryless cubic recovered in phase} -body {
    lassign [StageK3 2e-6 7.0 0.3 40e-6] k3 phase
    list [WithinRelative $k3 0.3 0.02] [Within $phase 0.0 2.0]
} -result {ok ok}

# Taking the amplitude a side in place of the tone amplitude, or the sum of
# both tones, would give 4 or 1/4 times k3.
test im3_fit-1.2 {k3 does not scale with the tone amplitude} -body {
    WithinRelative [lindex [StageK3 4e-6 7.0 0.3 40e-6] 0] 0.3 0.02
} -result ok

# Only the magnitude is fitted. The sign shows in the phase.
test im3_fit-1.3 {a negative k3 gives its magnitude in antiphase} -body {
    lassign [StageK3 2e-6 7.0 -0.3 40e-6] k3 phase
    list [WithinRelative $k3 0.3 0.02] [Within [expr {abs($phase)}] 180.0 2.0]
} -result {ok ok}

test im3_fit-1.4 {an inverting stage keeps the phase of k3} -body {
    lassign [StageK3 2e-6 -3.0 0.3 40e-6] k3 phase
    list [WithinRelative $k3 0.3 0.02] [Within $phase 0.0 2.0]
} -result {ok ok}

# The input already carries the products of a stage with k3 = 0.1 ahead.
test im3_fit-1.5 {products at the input are taken off} -body {
    lassign [TwoTones 2e-6 1.0 0.1 40e-6 0.0] times first middle
    set outputs [lmap value $middle {expr {3.0 * $value * (1.0 + 0.3 * ($value / 40e-6) ** 2)}}]
    lassign [modelfit::im3_ratio [Phasors $times $middle] [Phasors $times $outputs]] ratio
    set amplitude [measure::Magnitude [modelfit::tone_phasor $times $middle 5e6 1e-6 3e-6]]
    WithinRelative [modelfit::k3_from_im3 $ratio $amplitude 40e-6] 0.3 0.03
} -result ok

test im3_fit-1.6 {known ratio gives its k3} -body {
    Within [modelfit::k3_from_im3 [expr {0.75 * 0.5 * 0.01}] 1e-6 10e-6] 0.5 1e-12
} -result ok

test im3_fit-1.7 {a product in quadrature keeps its magnitude} -body {
    lassign [modelfit::im3_ratio {{1 0} {1 0} {0 0} {0 0}} \
        {{1 0} {1 0} {0 1e-3} {0 1e-3}}] ratio phase
    list [Within $ratio 1e-3 1e-12] [Within $phase 90.0 1e-9]
} -result {ok ok}

test im3_fit-2.1 {a stage that adds no product fails} -body {
    modelfit::im3_ratio {{1 0} {1 0} {1e-3 0} {1e-3 0}} {{2 0} {2 0} {2e-3 0} {2e-3 0}}
} -returnCodes error -match glob -result {*no IM3 product*}

test im3_fit-2.2 {a garbled phasor fails} -body {
    modelfit::im3_ratio {{1 0} {1 0} {0 0} {0 0}} {{1 0} {1 zero} {1e-3 0} {1e-3 0}}
} -returnCodes error -match glob -result {modelfit::im3_ratio: *}

test im3_fit-2.3 {a missing tone fails} -body {
    modelfit::im3_ratio {{1 0} {1 0} {0 0} {0 0}} {{1 0} {1e-3 0} {1e-3 0}}
} -returnCodes error -match glob -result {*four pairs*}

test im3_fit-2.4 {a silent tone fails} -body {
    modelfit::im3_ratio {{1 0} {1 0} {0 0} {0 0}} {{1 0} {0 0} {1e-3 0} {1e-3 0}}
} -returnCodes error -match glob -result {*no amplitude*}

test im3_fit-2.5 {a garbled ratio fails} -body {
    modelfit::k3_from_im3 -55dBc 1e-6 10e-6
} -returnCodes error -match glob -result {*not a finite number*}

# ---------------------------------------------------------------------------
# Word change
# ---------------------------------------------------------------------------

# The model's change from x0 to x1 at 10 ns, 0.02 ns a point to 200 ns: xe
# lags x with tau, and each output carries qinj dx/tau exp(-t/tau) on a
# common mode that moves from 1 uA to 1.5 uA. Returns {times differential
# common}.
proc Change {x0 x1 tau qinj} {
    set dt 0.02e-9
    set times {}
    set differential {}
    set common {}
    for {set k 0} {$k <= 10000} {incr k} {
        set t [expr {$k * $dt}]
        if {$t <= 10e-9} {
            set x $x0
            set pulse 0.0
            set level 1e-6
        } else {
            set e [expr {exp(-($t - 10e-9) / $tau)}]
            set x [expr {$x1 + ($x0 - $x1) * $e}]
            set pulse [expr {$qinj * ($x1 - $x0) / $tau * $e}]
            set level 1.5e-6
        }
        lappend times $t
        lappend differential [expr {1e-6 * (1.0 + $x) / (1.0 - $x)}]
        lappend common [expr {$level + $pulse}]
    }
    list $times $differential $common
}

proc FitTau {x0 x1 tau} {
    lassign [Change $x0 $x1 $tau 0.0] times differential
    set moment [modelfit::step_moment $times $differential 10e-9 200e-9 150e-9]
    modelfit::change_tau $moment $x0 $x1
}

proc FitQinj {x0 x1 qinj} {
    lassign [Change $x0 $x1 2e-9 $qinj] times differential common
    set charge [modelfit::change_charge $times $common 10e-9 200e-9 150e-9]
    modelfit::injection $charge $x0 $x1
}

test change-1.1 {tau of the coarse change recovered} -body {
    WithinRelative [FitTau 0.0 0.75 3e-9] 3e-9 0.01
} -result ok

test change-1.2 {tau of a fine change down recovered} -body {
    WithinRelative [FitTau 0.5 0.0 1.5e-9] 1.5e-9 0.01
} -result ok

# Without the gain law the coarse change would read about 1.8 times tau.
test change-1.3 {the gain law lags more on the way up} -body {
    list [Within [modelfit::gain_lag 0.0 1e-4] 1.0 1e-3] \
        [expr {[modelfit::gain_lag 0.0 0.75] > 1.5}] \
        [expr {[modelfit::gain_lag 0.75 0.0] < 1.0}]
} -result {ok 1 1}

test change-1.4 {qinj of a change up} -body {
    WithinRelative [FitQinj 0.0 0.75 0.2e-12] 0.2e-12 0.01
} -result ok

test change-1.5 {a negative qinj keeps its sign on the way down} -body {
    WithinRelative [FitQinj 0.5 0.0 -0.3e-12] -0.3e-12 0.01
} -result ok

test change-2.1 {a moment that is not positive is refused} -body {
    modelfit::change_tau -1e-9 0.0 0.75
} -returnCodes error -match glob -result {*must be positive*}

test change-2.2 {a flat waveform has no moment} -body {
    modelfit::step_moment {0 1e-9 2e-9 3e-9} {1 1 1 1} 0.5e-9 3e-9 2e-9
} -returnCodes error -match glob -result {*does not step*}

test change-2.3 {a garbled sample fails} -body {
    modelfit::change_charge {0 1e-9 2e-9 3e-9} {1 1 nan 1} 0.5e-9 3e-9 2e-9
} -returnCodes error -match glob -result {modelfit::change_charge: *}

test change-2.4 {a window past the data fails} -body {
    modelfit::change_charge {0 1e-9 2e-9 3e-9} {1 1 2 1} 0.5e-9 5e-9 2e-9
} -returnCodes error -match glob -result {*outside the data*}

test change-2.5 {no change of x fails} -body {
    modelfit::injection 1e-15 0.5 0.5
} -returnCodes error -match glob -result {*does not change*}

# ---------------------------------------------------------------------------
# Worst error
# ---------------------------------------------------------------------------

test gain_errors-1.1 {worst word in the middle} -body {
    lassign [lindex [modelfit::gain_errors {0.0 4.4 9.5} {0.1 4.9 9.3}] 1] worst index
    list [Within $worst 0.5 1e-12] $index
} -result {ok 1}

test gain_errors-1.2 {arguments swapped give the same worst} -body {
    lassign [lindex [modelfit::gain_errors {0.1 4.9 9.3} {0.0 4.4 9.5}] 1] worst index
    list [Within $worst 0.5 1e-12] $index
} -result {ok 1}

test gain_errors-1.3 {worst first, then last} -body {
    list [lindex [modelfit::gain_errors {3.0 1.0 1.0} {1.0 1.2 1.1}] 1 1] \
         [lindex [modelfit::gain_errors {1.0 1.0 3.0} {1.1 1.2 1.0}] 1 1]
} -result {0 2}

test gain_errors-1.4 {model above and below the transistors} -body {
    lindex [modelfit::gain_errors {12.74 9.54} {9.54 12.74}] 0
} -match glob -result {3.2* 3.2*}

test gain_errors-2.1 {missing word refused} -body {
    modelfit::gain_errors {1 2 3} {1 2}
} -returnCodes error -match glob -result {*has 3 entries*}

# ---------------------------------------------------------------------------
# Simulation output
# ---------------------------------------------------------------------------

test read_numbers-1.1 {operating point file} -body {
    set numbers [modelfit::read_numbers [WriteFile op_good.txt "1.65 1.5 -2e-09 3.25e-05\n"] 4]
    lmap number $numbers expected {1.65 1.5 -2e-09 3.25e-05} {Within $number $expected 0.0}
} -result {ok ok ok ok}

test read_numbers-2.1 {missing file fails} -body {
    modelfit::read_numbers [file join [temporaryDirectory] no_such_op.txt] 4
} -returnCodes error -match glob -result {*no such file*}

test read_numbers-2.2 {garbled number fails} -body {
    modelfit::read_numbers [WriteFile op_garbled.txt "1.65 1.5 nan 3.25e-05\n"] 4
} -returnCodes error -match glob -result {*not a finite number*}

test read_numbers-2.3 {short file fails} -body {
    modelfit::read_numbers [WriteFile op_short.txt "1.65 1.5\n"] 4
} -returnCodes error -match glob -result {*2 fields, not 4*}

test read_numbers-2.4 {empty file fails} -body {
    modelfit::read_numbers [WriteFile op_empty.txt ""] 4
} -returnCodes error -match glob -result {*0 fields, not 4*}

test read_response-1.1 {two vectors on one scale} -body {
    modelfit::read_response [WriteFile ac_good.txt \
        " 1e5 7.0 1e5 0.5\n 1e6 6.9 1e6 0.5\n"] 2
} -result {{100000.0 1000000.0} {{7.0 6.9} {0.5 0.5}}}

test read_response-2.1 {missing file fails} -body {
    modelfit::read_response [file join [temporaryDirectory] no_such_ac.txt] 1
} -returnCodes error -match glob -result {*no such file*}

test read_response-2.2 {garbled line fails} -body {
    modelfit::read_response [WriteFile ac_garbled.txt " 1e5 7.0\n 1e6 ***\n"] 1
} -returnCodes error -match glob -result {modelfit::read_response:*}

test read_response-2.3 {wrong vector count fails} -body {
    modelfit::read_response [WriteFile ac_count.txt " 1e5 7.0\n 1e6 6.9\n"] 6
} -returnCodes error -match glob -result {*1 vectors, not 6*}

test read_response-2.4 {empty file fails} -body {
    modelfit::read_response [WriteFile ac_empty.txt ""] 1
} -returnCodes error -match glob -result {*no data*}

# ---------------------------------------------------------------------------
# Bench copy of the top level
# ---------------------------------------------------------------------------

# Bias line fields of each stage, the bias generator up to its pd pins, and
# the wire loads between the stages must be those of ascrel.sp.
test stages-1.1 {model_stages.sp follows ascrel.sp} -body {
    set product [Elements [file join $root spice ascrel.sp] ascrel]
    set copy    [Elements [file join $root benches model_stages.sp] ascrel_lines]
    set differences {}
    foreach {name first last} {xbias 0 6 xbias 9 end xcoarse 14 end xfine 18 end
            cwmp 0 end cwmn 0 end} {
        set want [lrange [dict get $product $name] $first $last]
        set have [lrange [dict get $copy $name] $first $last]
        if {$name eq "xfine"} {
            set want [lreplace $want end end fine_stage_sensed]
        }
        if {$want ne $have} {
            lappend differences "$name: $have, not $want"
        }
    }
    set differences
} -result {}

foreach name {op_good op_garbled op_short op_empty ac_good ac_garbled ac_count ac_empty} {
    file delete [file join [temporaryDirectory] $name.txt]
}

cleanupTests
