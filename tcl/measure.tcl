# ---------------------------------------------------------------------------
# measure.tcl   Measurements on ngspice wrdata results
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_wrdata bandwidth_3db tone_amplitude \
        cycle_amplitudes settle_time ideal_gain_db worst_abs_error \
        pick_trim spread_ratio im3_dbc loop_gain_tian phase_margin \
        loop_margin lowest peaking_db

    variable pi [expr {acos(-1.0)}]
}

# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------

proc measure::Fail {caller message} {
    return -code error -errorcode [list MEASURE $caller] \
        "measure::$caller: $message"
}

proc measure::Number {caller what value} {
    if {![string is double -strict $value]} {
        Fail $caller "$what is not a number: \"$value\""
    }
    # expr stops on a NaN operand with a message of its own, so catch it here
    if {[catch {expr {double($value)}} number] || abs($number) == Inf} {
        Fail $caller "$what is not finite: \"$value\""
    }
    return $number
}

proc measure::Numbers {caller what values} {
    if {[catch {llength $values} count]} {
        Fail $caller "$what is not a list"
    }
    if {$count == 0} {
        Fail $caller "$what is empty"
    }
    set numbers {}
    set index 0
    foreach value $values {
        lappend numbers [Number $caller "$what element $index" $value]
        incr index
    }
    return $numbers
}

proc measure::SameLength {caller whatA listA whatB listB} {
    if {[llength $listA] != [llength $listB]} {
        Fail $caller "$whatA has [llength $listA] entries but $whatB has\
            [llength $listB]"
    }
}

proc measure::Integer {caller what value low high} {
    if {![regexp {^[+-]?[0-9]{1,9}$} $value]} {
        Fail $caller "$what is not an integer: \"$value\""
    }
    scan $value %d number
    if {$number < $low || $number > $high} {
        Fail $caller "$what $number lies outside $low to $high"
    }
    return $number
}

# Time values may repeat because wrdata prints eight significant digits,
# so only a step backwards is refused.
proc measure::Waveform {caller times values} {
    set times  [Numbers $caller times $times]
    set values [Numbers $caller values $values]
    SameLength $caller times $times values $values
    if {[llength $times] < 2} {
        Fail $caller "a waveform needs at least 2 points"
    }
    set previous [lindex $times 0]
    set index 0
    foreach time $times {
        if {$time < $previous} {
            Fail $caller "time element $index ($time) lies before the one\
                ahead of it"
        }
        set previous $time
        incr index
    }
    if {[lindex $times end] <= [lindex $times 0]} {
        Fail $caller "the waveform spans no time"
    }
    return [list $times $values]
}

proc measure::Frequencies {caller freqs} {
    set freqs [Numbers $caller frequencies $freqs]
    set previous 0.0
    set index 0
    foreach freq $freqs {
        if {$freq <= 0.0} {
            Fail $caller "frequency element $index is not positive: $freq"
        }
        if {$index > 0 && $freq <= $previous} {
            Fail $caller "frequency element $index ($freq) does not rise"
        }
        set previous $freq
        incr index
    }
    return $freqs
}

# ---------------------------------------------------------------------------
# Complex arithmetic on {re im} pairs
# ---------------------------------------------------------------------------

proc measure::Complex {caller what value} {
    if {[catch {llength $value} count] || $count != 2} {
        Fail $caller "$what is not a complex pair {re im}: \"$value\""
    }
    lassign $value re im
    return [list [Number $caller "$what real part" $re] \
                 [Number $caller "$what imaginary part" $im]]
}

proc measure::Add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc measure::Sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc measure::Mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc measure::Scale {factor a} {
    lassign $a ar ai
    list [expr {$factor*$ar}] [expr {$factor*$ai}]
}

proc measure::Div {caller a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    if {$norm == 0.0} {
        Fail $caller "division by a complex zero"
    }
    list [expr {($ar*$br + $ai*$bi) / $norm}] \
         [expr {($ai*$br - $ar*$bi) / $norm}]
}

proc measure::Magnitude {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc measure::PhaseDeg {a} {
    variable pi
    lassign $a re im
    expr {atan2($im, $re) * 180.0 / $pi}
}

# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

proc measure::read_wrdata {path} {
    if {![file isfile $path]} {
        Fail read_wrdata "no such file: $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set scale  {}
    set width  0
    set gap    0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            if {[llength $scale]} {
                set gap $lineNumber
            }
            continue
        }

        # A blank line inside the data separates sweep segments, which
        # would otherwise be merged into one scale without notice.
        if {$gap} {
            Fail read_wrdata "$path line $gap: blank line inside the data"
        }

        set fields [regexp -all -inline {\S+} $line]
        set count  [llength $fields]
        if {$count % 2} {
            Fail read_wrdata "$path line $lineNumber: odd number of fields\
                ($count), a complex vector must be written as real and imag"
        }
        if {$width == 0} {
            set width $count
        } elseif {$count != $width} {
            Fail read_wrdata "$path line $lineNumber: $count fields where\
                the first row has $width"
        }

        set numbers {}
        set column 1
        foreach field $fields {
            lappend numbers [Number read_wrdata \
                "$path line $lineNumber field $column" $field]
            incr column
        }

        set x [lindex $numbers 0]
        set vector 0
        foreach {repeat y} $numbers {
            if {abs($repeat - $x) > 1e-9 * max(abs($repeat), abs($x))} {
                Fail read_wrdata "$path line $lineNumber: scale of vector\
                    [expr {$vector + 1}] ($repeat) differs from $x"
            }
            lappend data($vector) $y
            incr vector
        }
        lappend scale $x
    }
    if {![llength $scale]} {
        Fail read_wrdata "no data in $path"
    }

    set columns {}
    for {set vector 0} {$vector < $width / 2} {incr vector} {
        lappend columns $data($vector)
    }
    return [dict create scale $scale columns $columns]
}

# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------

proc measure::bandwidth_3db {freqs mags} {
    set freqs [Frequencies bandwidth_3db $freqs]
    set mags  [Numbers bandwidth_3db magnitudes $mags]
    SameLength bandwidth_3db frequencies $freqs magnitudes $mags
    if {[llength $freqs] < 2} {
        Fail bandwidth_3db "a response needs at least 2 points"
    }
    set index 0
    foreach mag $mags {
        if {$mag < 0.0} {
            Fail bandwidth_3db "magnitude element $index is negative: $mag"
        }
        incr index
    }

    set reference [lindex $mags 0]
    if {$reference == 0.0} {
        Fail bandwidth_3db "the first magnitude is zero"
    }
    set limit [expr {$reference / sqrt(2.0)}]

    for {set i 1} {$i < [llength $mags]} {incr i} {
        set mag [lindex $mags $i]
        if {$mag >= $limit} {
            continue
        }
        if {$mag == 0.0} {
            Fail bandwidth_3db "zero magnitude at [lindex $freqs $i] Hz\
                cannot be interpolated in dB"
        }

        # log(f) against dB between the bracketing points
        set f0  [expr {log([lindex $freqs $i-1])}]
        set f1  [expr {log([lindex $freqs $i])}]
        set db0 [expr {20.0 * log10([lindex $mags $i-1])}]
        set db1 [expr {20.0 * log10($mag)}]
        set db  [expr {20.0 * log10($limit)}]
        return [expr {exp($f0 + ($db - $db0) * ($f1 - $f0) / ($db1 - $db0))}]
    }
    Fail bandwidth_3db "the magnitude never falls 3 dB below the first point"
}

# ---------------------------------------------------------------------------
# Tones in transient results
# ---------------------------------------------------------------------------

# Index k with times(k) <= time < times(k+1), kept inside the list
proc measure::Locate {times time} {
    set low  0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::ValueAt {times values index time} {
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 <= $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Single-bin DFT over [start, stop] with the trapezoidal rule on the
# simulator's own time points. The window is taken as given. Returns the
# cosine and sine parts {a b}, phase zero at start.
proc measure::Phasor {times values freq start stop} {
    variable pi
    set omega [expr {2.0 * $pi * $freq}]

    set first [Locate $times $start]
    set last  [Locate $times $stop]
    set pointTimes  [list $start]
    set pointValues [list [ValueAt $times $values $first $start]]
    for {set k [expr {$first + 1}]} {$k <= $last} {incr k} {
        set time [lindex $times $k]
        if {$time > $start && $time < $stop} {
            lappend pointTimes  $time
            lappend pointValues [lindex $values $k]
        }
    }
    lappend pointTimes  $stop
    lappend pointValues [ValueAt $times $values $last $stop]

    set inPhase    0.0
    set quadrature 0.0
    set previousTime  $start
    set previousValue [lindex $pointValues 0]
    set previousCos   1.0
    set previousSin   0.0
    foreach time [lrange $pointTimes 1 end] value [lrange $pointValues 1 end] {
        set angle [expr {$omega * ($time - $start)}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        set half [expr {0.5 * ($time - $previousTime)}]
        set inPhase    [expr {$inPhase + $half * ($previousValue*$previousCos + $value*$c)}]
        set quadrature [expr {$quadrature + $half * ($previousValue*$previousSin + $value*$s)}]
        set previousTime  $time
        set previousValue $value
        set previousCos   $c
        set previousSin   $s
    }
    set scale [expr {2.0 / ($stop - $start)}]
    list [expr {$scale * $inPhase}] [expr {$scale * $quadrature}]
}

proc measure::Amplitude {times values freq start stop} {
    lassign [Phasor $times $values $freq $start $stop] a b
    expr {hypot($a, $b)}
}

# Whole cycles from start, with the window ends pulled onto the data when
# they overshoot it by rounding only
proc measure::Cycles {caller times freq start stop} {
    set period [expr {1.0 / $freq}]
    set slack  [expr {1e-9 * $period}]
    set count  [expr {int(floor(($stop - $start) / $period + 1e-9))}]
    if {$count < 1} {
        Fail $caller "the window from $start to $stop s holds less than one\
            period ($period s)"
    }
    if {$start < [lindex $times 0] - $slack} {
        Fail $caller "the window starts at $start s, before the data\
            ([lindex $times 0] s)"
    }
    if {$start + $count * $period > [lindex $times end] + $slack} {
        Fail $caller "the window ends at [expr {$start + $count * $period}] s,\
            after the data ([lindex $times end] s)"
    }
    return $count
}

proc measure::Window {times time} {
    expr {min(max($time, [lindex $times 0]), [lindex $times end])}
}

proc measure::tone_amplitude {times values freq t_start t_end} {
    lassign [Waveform tone_amplitude $times $values] times values
    set freq    [Number tone_amplitude frequency $freq]
    set t_start [Number tone_amplitude t_start $t_start]
    set t_end   [Number tone_amplitude t_end $t_end]
    if {$freq <= 0.0} {
        Fail tone_amplitude "frequency is not positive: $freq"
    }

    set count [Cycles tone_amplitude $times $freq $t_start $t_end]
    set stop  [expr {$t_start + $count / $freq}]
    Amplitude $times $values $freq [Window $times $t_start] [Window $times $stop]
}

proc measure::CycleList {caller times values freq t_start} {
    set freq    [Number $caller frequency $freq]
    set t_start [Number $caller t_start $t_start]
    if {$freq <= 0.0} {
        Fail $caller "frequency is not positive: $freq"
    }

    set count [Cycles $caller $times $freq $t_start [lindex $times end]]
    set pairs {}
    for {set k 1} {$k <= $count} {incr k} {
        set start [expr {$t_start + ($k - 1) / $freq}]
        set stop  [expr {$t_start + $k / $freq}]
        set amplitude [Amplitude $times $values $freq \
            [Window $times $start] [Window $times $stop]]
        lappend pairs [list $stop $amplitude]
    }
    return $pairs
}

proc measure::cycle_amplitudes {times values freq t_start} {
    lassign [Waveform cycle_amplitudes $times $values] times values
    CycleList cycle_amplitudes $times $values $freq $t_start
}

proc measure::settle_time {times values freq t_release tolerance_db final_cycles} {
    lassign [Waveform settle_time $times $values] times values
    set tolerance [Number settle_time tolerance_db $tolerance_db]
    if {$tolerance <= 0.0} {
        Fail settle_time "tolerance_db is not positive: $tolerance"
    }
    set final_cycles [Integer settle_time final_cycles $final_cycles 1 1000000]
    set pairs [CycleList settle_time $times $values $freq $t_release]
    set t_release [expr {double($t_release)}]
    if {[llength $pairs] < $final_cycles + 1} {
        Fail settle_time "[llength $pairs] whole cycles after release, at\
            least [expr {$final_cycles + 1}] are needed"
    }

    # Final amplitude
    set sum 0.0
    foreach pair [lrange $pairs end-[expr {$final_cycles - 1}] end] {
        set sum [expr {$sum + [lindex $pair 1]}]
    }
    set final [expr {$sum / $final_cycles}]
    if {$final == 0.0} {
        Fail settle_time "the final amplitude is zero"
    }

    # Last cycle outside the band
    set settled [expr {$t_release + 1.0 / double($freq)}]
    set index 0
    set firstFinal [expr {[llength $pairs] - $final_cycles}]
    foreach pair $pairs {
        lassign $pair stop amplitude
        if {$amplitude == 0.0} {
            set error Inf
        } else {
            set error [expr {abs(20.0 * log10($amplitude / $final))}]
        }
        if {$error > $tolerance} {
            # A final cycle outside the band means the record ends before
            # the amplitude has settled, so the reference itself is unsound.
            if {$index >= $firstFinal} {
                Fail settle_time "the cycle ending at $stop s lies $error dB\
                    from the final amplitude, the record ends before settling"
            }
            set settled $stop
        }
        incr index
    }
    expr {$settled - $t_release}
}

# ---------------------------------------------------------------------------
# Gain law and code searches
# ---------------------------------------------------------------------------

proc measure::ideal_gain_db {coarse fine} {
    set coarse [Integer ideal_gain_db coarse $coarse 0 1]
    set fine   [Integer ideal_gain_db fine $fine 0 7]
    set xCoarse [expr {3.0 * $coarse / 4.0}]
    set xFine   [expr {min($fine, 6) / 8.0}]
    expr {20.0 * log10((1.0 + $xCoarse) / (1.0 - $xCoarse))
        + 20.0 * log10((1.0 + $xFine) / (1.0 - $xFine))}
}

proc measure::worst_abs_error {measured ideal} {
    set measured [Numbers worst_abs_error measured $measured]
    set ideal    [Numbers worst_abs_error ideal $ideal]
    SameLength worst_abs_error measured $measured ideal $ideal
    set worst -1.0
    set worstIndex -1
    set index 0
    foreach m $measured i $ideal {
        set error [expr {abs($m - $i)}]
        if {$error > $worst} {
            set worst $error
            set worstIndex $index
        }
        incr index
    }
    list $worst $worstIndex
}

# Word 8 * coarse + fine from a wrdata scale value, which is printed as a
# float
proc measure::Word {caller code} {
    set word [expr {int(round($code))}]
    if {abs($code - $word) > 1e-6} {
        Fail $caller "word $code is not a whole number"
    }
    if {$word < 0 || $word > 15 || $word % 8 == 7} {
        Fail $caller "word $word is not a gain word"
    }
    return $word
}

# Worst gain law error over words written as 8 * coarse + fine. Returns the
# error in dB and the word where it is found.
proc measure::law_error {codes gains} {
    set codes [Numbers law_error codes $codes]
    set gains [Numbers law_error gains $gains]
    SameLength law_error codes $codes gains $gains
    set ideal {}
    set words {}
    foreach code $codes {
        set word [Word law_error $code]
        if {$word in $words} {
            Fail law_error "word $word appears twice"
        }
        lappend words $word
        lappend ideal [ideal_gain_db [expr {$word / 8}] [expr {$word % 8}]]
    }
    lassign [worst_abs_error $gains $ideal] error index
    list $error [lindex $words $index]
}

# Gains of a word table in any order, as a dict of word to gain
proc measure::WordTable {caller codes gains} {
    set codes [Numbers $caller codes $codes]
    set gains [Numbers $caller gains $gains]
    SameLength $caller codes $codes gains $gains
    set table [dict create]
    foreach code $codes gain $gains {
        set word [Word $caller $code]
        if {[dict exists $table $word]} {
            Fail $caller "word $word appears twice"
        }
        dict set table $word $gain
    }
    return $table
}

# Ratio error of each stage from a word table in any order: the coarse step
# (word 8 against word 0) and the fine span (word 6 against word 0), each
# less its ideal, in dB. A step short of its ideal is negative.
proc measure::stage_errors {codes gains} {
    set table [WordTable stage_errors $codes $gains]
    foreach word {0 6 8} {
        if {![dict exists $table $word]} {
            Fail stage_errors "word $word is missing"
        }
    }
    set base   [dict get $table 0]
    set coarse [expr {[dict get $table 8] - $base - [ideal_gain_db 1 0]}]
    set fine   [expr {[dict get $table 6] - $base - [ideal_gain_db 0 6]}]
    list $coarse $fine
}

# Smallest adjacent step of the fine codes 0 to 6 at coarse 0, taken from a
# word table in any order. A falling step stays negative.
proc measure::fine_step_min {codes gains} {
    set table [WordTable fine_step_min $codes $gains]
    set steps {}
    for {set fine 1} {$fine <= 6} {incr fine} {
        foreach word [list [expr {$fine - 1}] $fine] {
            if {![dict exists $table $word]} {
                Fail fine_step_min "no gain for fine code $word at coarse 0"
            }
        }
        lappend steps [expr {[dict get $table $fine] - [dict get $table [expr {$fine - 1}]]}]
    }
    tcl::mathfunc::min {*}$steps
}

proc measure::pick_trim {bandwidths target} {
    set bandwidths [Numbers pick_trim bandwidths $bandwidths]
    set target     [Number pick_trim target $target]
    if {[llength $bandwidths] != 16} {
        Fail pick_trim "[llength $bandwidths] bandwidths, one per trim code\
            0 to 15 is needed"
    }
    set code 0
    foreach bandwidth $bandwidths {
        if {$bandwidth >= $target} {
            return $code
        }
        incr code
    }
    return 15
}

# Lowest trim code whose bandwidth reaches the target, or code 15, by
# bisection on a bandwidth that rises with the code. evaluate is a command
# prefix called with a code that returns its bandwidth. Returns the code and
# a dict of every code evaluated with its bandwidth. Four or five codes are
# evaluated, and the code returned is always one of them.
proc measure::bisect_trim {evaluate target} {
    set target [Number bisect_trim target $target]
    set low  0
    set high 16
    set seen [dict create]
    while {$low < $high} {
        set code [expr {($low + $high) / 2}]
        set bandwidth [Number bisect_trim "bandwidth at code $code" \
            [{*}$evaluate $code]]
        dict set seen $code $bandwidth
        if {$bandwidth >= $target} {
            set high $code
        } else {
            set low [expr {$code + 1}]
        }
    }

    # A bandwidth that falls between two evaluated codes breaks the search.
    set previous {}
    foreach code [lsort -integer [dict keys $seen]] {
        set bandwidth [dict get $seen $code]
        if {$previous ne "" && $bandwidth < [lindex $previous 1]} {
            Fail bisect_trim "bandwidth falls from [lindex $previous 1] at code\
                [lindex $previous 0] to $bandwidth at code $code"
        }
        set previous [list $code $bandwidth]
    }
    list [expr {min($low, 15)}] $seen
}

proc measure::spread_ratio {values} {
    set values [Numbers spread_ratio values $values]
    set index 0
    foreach value $values {
        if {$value <= 0.0} {
            Fail spread_ratio "element $index is not positive: $value"
        }
        incr index
    }
    expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}
}

# ---------------------------------------------------------------------------
# Intermodulation
# ---------------------------------------------------------------------------

proc measure::im3_dbc {a_fund1 a_fund2 a_im_low a_im_high} {
    set fund1 [Number im3_dbc a_fund1 $a_fund1]
    set fund2 [Number im3_dbc a_fund2 $a_fund2]
    set low   [Number im3_dbc a_im_low $a_im_low]
    set high  [Number im3_dbc a_im_high $a_im_high]
    if {$fund1 <= 0.0 || $fund2 <= 0.0} {
        Fail im3_dbc "fundamentals must be positive: $fund1, $fund2"
    }
    if {$low < 0.0 || $high < 0.0} {
        Fail im3_dbc "intermodulation amplitudes must not be negative:\
            $low, $high"
    }
    if {$low == 0.0 && $high == 0.0} {
        Fail im3_dbc "both intermodulation amplitudes are zero"
    }
    expr {20.0 * log10(max($low, $high) / min($fund1, $fund2))}
}

# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

# Probe wiring assumed by the formula. The loop is opened at node x, the
# output that drives the loop input. A 0 V source Vprobe is placed from x
# (+ terminal) to the loop input (- terminal), and a current source
# Iprobe 0 x injects into x. Run 1 has ac 1 on Vprobe only, run 2 ac 1 on
# Iprobe only. vx is v(x) and ip is i(Vprobe), the ngspice branch current
# that flows into the + terminal. Injecting at the - terminal node instead
# gives a wrong T without any error.
# T is positive at low frequency for negative feedback, so the phase margin
# is 180 deg plus its phase.
proc measure::loop_gain_tian {vx1 ip1 vx2 ip2} {
    set vx1 [Complex loop_gain_tian vx1 $vx1]
    set ip1 [Complex loop_gain_tian ip1 $ip1]
    set vx2 [Complex loop_gain_tian vx2 $vx2]
    set ip2 [Complex loop_gain_tian ip2 $ip2]

    set cross [Sub [Mul $ip1 $vx2] [Mul $vx1 $ip2]]
    set tian  [Add [Add [Scale 2.0 $cross] $vx1] $ip2]
    set inverse [Div loop_gain_tian {1.0 0.0} $tian]
    set denominator [Sub {1.0 0.0} $inverse]
    if {[Magnitude $denominator] == 0.0} {
        Fail loop_gain_tian "the loop gain is infinite"
    }
    Scale -1.0 [Div loop_gain_tian {1.0 0.0} $denominator]
}

proc measure::phase_margin {freqs loop_gains} {
    set freqs [Frequencies phase_margin $freqs]
    if {[catch {llength $loop_gains}]} {
        Fail phase_margin "loop gains are not a list"
    }
    SameLength phase_margin frequencies $freqs "loop gains" $loop_gains
    if {[llength $freqs] < 2} {
        Fail phase_margin "a loop gain needs at least 2 points"
    }
    set gains {}
    set index 0
    foreach gain $loop_gains {
        lappend gains [Complex phase_margin "loop gain element $index" $gain]
        incr index
    }
    if {[Magnitude [lindex $gains 0]] < 1.0} {
        Fail phase_margin "|T| is below 1 at the first frequency"
    }

    set previousRaw [PhaseDeg [lindex $gains 0]]
    set phase $previousRaw
    for {set i 1} {$i < [llength $gains]} {incr i} {
        set gain [lindex $gains $i]

        # Unwrapped phase
        set raw   [PhaseDeg $gain]
        set step  [expr {$raw - $previousRaw}]
        set step  [expr {$step - 360.0 * ceil(($step - 180.0) / 360.0)}]
        set previousPhase $phase
        set phase [expr {$phase + $step}]
        set previousRaw $raw

        set magnitude [Magnitude $gain]
        if {$magnitude >= 1.0} {
            continue
        }
        if {$magnitude == 0.0} {
            Fail phase_margin "|T| is zero at [lindex $freqs $i] Hz"
        }

        # Crossover in log(f) against log|T|
        set f0 [expr {log([lindex $freqs $i-1])}]
        set f1 [expr {log([lindex $freqs $i])}]
        set m0 [expr {log([Magnitude [lindex $gains $i-1]])}]
        set m1 [expr {log($magnitude)}]
        set fraction [expr {$m0 / ($m0 - $m1)}]
        set crossing [expr {exp($f0 + $fraction * ($f1 - $f0))}]
        set phaseAtCrossing [expr {$previousPhase
            + $fraction * ($phase - $previousPhase)}]
        return [list $crossing [expr {180.0 + $phaseAtCrossing}]]
    }
    Fail phase_margin "|T| never falls through 1"
}

# ---------------------------------------------------------------------------
# Loop margin from a pair of probe runs
# ---------------------------------------------------------------------------

# Each file holds the four vectors vx_re vx_im ip_re ip_im of one run, run 1
# with the probe voltage, run 2 with the probe current, on one frequency scale.
proc measure::loop_margin {run1 run2} {
    set first  [read_wrdata $run1]
    set second [read_wrdata $run2]
    set freqs [dict get $first scale]
    if {[dict get $second scale] ne $freqs} {
        Fail loop_margin "the two runs have different frequency scales"
    }
    foreach data [list $first $second] path [list $run1 $run2] {
        if {[llength [dict get $data columns]] != 4} {
            Fail loop_margin "$path does not hold exactly four vectors"
        }
    }
    lassign [dict get $first columns]  vxr1 vxi1 ipr1 ipi1
    lassign [dict get $second columns] vxr2 vxi2 ipr2 ipi2

    set gains {}
    for {set k 0} {$k < [llength $freqs]} {incr k} {
        lappend gains [loop_gain_tian \
            [list [lindex $vxr1 $k] [lindex $vxi1 $k]] \
            [list [lindex $ipr1 $k] [lindex $ipi1 $k]] \
            [list [lindex $vxr2 $k] [lindex $vxi2 $k]] \
            [list [lindex $ipr2 $k] [lindex $ipi2 $k]]]
    }
    lassign [phase_margin $freqs $gains] crossing margin
    set lowGain [expr {20.0 * log10([Magnitude [lindex $gains 0]])}]
    dict create crossover_hz $crossing pm_deg $margin low_gain_db $lowGain
}

# ---------------------------------------------------------------------------
# Lowest of a list
# ---------------------------------------------------------------------------

# Returns {value index}, the first index on ties.
proc measure::lowest {values} {
    set numbers [Numbers lowest values $values]
    set index 0
    set lowest [lindex $numbers 0]
    for {set k 1} {$k < [llength $numbers]} {incr k} {
        if {[lindex $numbers $k] < $lowest} {
            set lowest [lindex $numbers $k]
            set index $k
        }
    }
    list $lowest $index
}

# ---------------------------------------------------------------------------
# Peaking of a response
# ---------------------------------------------------------------------------

# Highest magnitude over the first one, in dB; 0 for a response that only
# falls.
proc measure::peaking_db {mags} {
    set numbers [Numbers peaking_db magnitudes $mags]
    set first [lindex $numbers 0]
    if {$first <= 0.0} {
        Fail peaking_db "the first magnitude must be positive: $first"
    }
    set highest $first
    foreach value $numbers {
        if {$value < 0.0} {
            Fail peaking_db "a magnitude is negative: $value"
        }
        if {$value > $highest} {
            set highest $value
        }
    }
    expr {20.0 * log10($highest / $first)}
}

# ---------------------------------------------------------------------------
# Common mode: unity crossings, step lobes, compliance time
# ---------------------------------------------------------------------------

namespace eval measure {
    namespace export crossing_margins worst_crossing loop_crossings \
        step_lobes time_outside
}

# Every unity crossing of a loop gain, in either direction, as a list of
# {freq_hz margin_deg}. The margin is the distance of the phase from -180 deg
# modulo 360, so it lies between 0 and 180 whatever the sign convention of
# the low-frequency phase. A loop gain that never reaches 1 gives an empty
# list.
proc measure::crossing_margins {freqs loop_gains} {
    set freqs [Frequencies crossing_margins $freqs]
    if {[catch {llength $loop_gains}]} {
        Fail crossing_margins "loop gains are not a list"
    }
    SameLength crossing_margins frequencies $freqs "loop gains" $loop_gains
    if {[llength $freqs] < 2} {
        Fail crossing_margins "a loop gain needs at least 2 points"
    }
    set gains {}
    set index 0
    foreach gain $loop_gains {
        set gain [Complex crossing_margins "loop gain element $index" $gain]
        if {[Magnitude $gain] == 0.0} {
            Fail crossing_margins "|T| is zero at [lindex $freqs $index] Hz"
        }
        lappend gains $gain
        incr index
    }

    set crossings {}
    for {set i 1} {$i < [llength $gains]} {incr i} {
        set before [lindex $gains $i-1]
        set after  [lindex $gains $i]
        set m0 [expr {log([Magnitude $before])}]
        set m1 [expr {log([Magnitude $after])}]
        if {($m0 >= 0.0) == ($m1 >= 0.0)} {
            continue
        }

        # log(f) against log|T|, phase along the shorter arc
        set fraction [expr {$m0 / ($m0 - $m1)}]
        set f0 [expr {log([lindex $freqs $i-1])}]
        set f1 [expr {log([lindex $freqs $i])}]
        set crossing [expr {exp($f0 + $fraction * ($f1 - $f0))}]
        set p0   [PhaseDeg $before]
        set step [expr {[PhaseDeg $after] - $p0}]
        set step [expr {$step - 360.0 * round($step / 360.0)}]
        set phase [expr {$p0 + $fraction * $step}]
        set wrapped [expr {$phase - 360.0 * round($phase / 360.0)}]
        lappend crossings [list $crossing [expr {180.0 - abs($wrapped)}]]
    }
    return $crossings
}

# The crossing of lowest margin, {freq_hz margin_deg}, the first on ties
proc measure::worst_crossing {crossings} {
    if {[catch {llength $crossings} count] || $count == 0} {
        Fail worst_crossing "no crossings"
    }
    set worst {}
    set index 0
    foreach crossing $crossings {
        lassign [Complex worst_crossing "crossing $index" $crossing] freq margin
        if {$freq <= 0.0} {
            Fail worst_crossing "crossing $index has no positive frequency: $freq"
        }
        if {$worst eq "" || $margin < [lindex $worst 1]} {
            set worst [list $freq $margin]
        }
        incr index
    }
    return $worst
}

# Crossings and the highest |T| in dB of one pair of Tian probe runs, files
# as for loop_margin
proc measure::loop_crossings {run1 run2} {
    set first  [read_wrdata $run1]
    set second [read_wrdata $run2]
    set freqs [dict get $first scale]
    if {[dict get $second scale] ne $freqs} {
        Fail loop_crossings "the two runs have different frequency scales"
    }
    foreach data [list $first $second] path [list $run1 $run2] {
        if {[llength [dict get $data columns]] != 4} {
            Fail loop_crossings "$path does not hold exactly four vectors"
        }
    }
    lassign [dict get $first columns]  vxr1 vxi1 ipr1 ipi1
    lassign [dict get $second columns] vxr2 vxi2 ipr2 ipi2

    set gains {}
    set highest 0.0
    for {set k 0} {$k < [llength $freqs]} {incr k} {
        set gain [loop_gain_tian \
            [list [lindex $vxr1 $k] [lindex $vxi1 $k]] \
            [list [lindex $ipr1 $k] [lindex $ipi1 $k]] \
            [list [lindex $vxr2 $k] [lindex $vxi2 $k]] \
            [list [lindex $ipr2 $k] [lindex $ipi2 $k]]]
        set highest [expr {max($highest, [Magnitude $gain])}]
        lappend gains $gain
    }
    dict create crossings [crossing_margins $freqs $gains] \
        peak_db [expr {20.0 * log10($highest)}]
}

# Excursion of a waveform from its value at t_step. Returns {peak lobes}:
# the signed excursion of largest magnitude after t_step, and the number of
# alternating lobes whose magnitude exceeds fraction of that peak. A lobe is
# a run of samples of one sign; neighbouring large lobes of one sign, split
# only by a small one, count once.
proc measure::step_lobes {times values t_step fraction} {
    lassign [Waveform step_lobes $times $values] times values
    set fraction [Fraction step_lobes $fraction]
    set lobes [LobeList step_lobes $times $values $t_step]
    set peak  [LargestLobe $lobes]
    list $peak [CountLobes $lobes [expr {$fraction * abs($peak)}]]
}

proc measure::Fraction {caller fraction} {
    set fraction [Number $caller fraction $fraction]
    if {$fraction <= 0.0 || $fraction >= 1.0} {
        Fail $caller "fraction must lie between 0 and 1: $fraction"
    }
    return $fraction
}

# Signed extreme of every lobe after t_step, measured from the value there
proc measure::LobeList {caller times values t_step} {
    set t_step [Number $caller t_step $t_step]
    if {$t_step < [lindex $times 0] || $t_step >= [lindex $times end]} {
        Fail $caller "t_step $t_step s lies outside the data"
    }
    set index [Locate $times $t_step]
    set base  [ValueAt $times $values $index $t_step]

    set lobes {}
    set sign 0
    set size 0.0
    foreach time $times value $values {
        if {$time <= $t_step} {
            continue
        }
        set excursion [expr {$value - $base}]
        set valueSign [expr {$excursion > 0.0 ? 1 : ($excursion < 0.0 ? -1 : 0)}]
        if {$valueSign == 0} {
            continue
        }
        if {$valueSign != $sign} {
            if {$sign != 0} {
                lappend lobes [expr {$sign * $size}]
            }
            set sign $valueSign
            set size 0.0
        }
        set size [expr {max($size, abs($excursion))}]
    }
    if {$sign != 0} {
        lappend lobes [expr {$sign * $size}]
    }
    if {![llength $lobes]} {
        Fail $caller "the waveform never leaves its value at t_step"
    }
    return $lobes
}

proc measure::LargestLobe {lobes} {
    set peak 0.0
    foreach lobe $lobes {
        if {abs($lobe) > abs($peak)} {
            set peak $lobe
        }
    }
    return $peak
}

# Alternating lobes above limit
proc measure::CountLobes {lobes limit} {
    set count 0
    set lastSign 0
    foreach lobe $lobes {
        if {abs($lobe) <= $limit} {
            continue
        }
        set lobeSign [expr {$lobe > 0.0 ? 1 : -1}]
        if {$lobeSign != $lastSign} {
            incr count
            set lastSign $lobeSign
        }
    }
    return $count
}

# Lobes of several edges of one waveform. edges is a list of {t_edge t_end}
# windows, each measured from its own edge up to its end. The lobes of every
# edge are counted above fraction of one common peak: the largest excursion
# of any edge, or reference when that is larger, so that a small edge is not
# judged against its own small peak. Returns {peak lobes perEdge}: the signed
# peak of largest magnitude, the highest count of any edge, and a
# {peak lobes} pair for each edge in order.
proc measure::edge_lobes {times values edges fraction {reference 0.0}} {
    lassign [Waveform edge_lobes $times $values] times values
    set fraction  [Fraction edge_lobes $fraction]
    set reference [Number edge_lobes reference $reference]
    if {$reference < 0.0} {
        Fail edge_lobes "reference must not be negative: $reference"
    }
    if {[catch {llength $edges} count] || $count == 0} {
        Fail edge_lobes "edges is empty or not a list"
    }

    # Lobes of each window
    set edgeLobeLists {}
    set peak  0.0
    set index 0
    foreach edge $edges {
        if {[catch {llength $edge} size] || $size != 2} {
            Fail edge_lobes "edge $index is not a pair {t_edge t_end}: \"$edge\""
        }
        set start [Number edge_lobes "edge $index start" [lindex $edge 0]]
        set stop  [Number edge_lobes "edge $index end" [lindex $edge 1]]
        if {$stop <= $start} {
            Fail edge_lobes "edge $index ends before it starts"
        }
        if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
            Fail edge_lobes "edge $index lies outside the data"
        }

        # Window from the sample at or before the edge
        set first [Locate $times $start]
        set last  [expr {[Locate $times $stop] + 1}]
        set lobes [LobeList edge_lobes [lrange $times $first $last] \
            [lrange $values $first $last] $start]
        lappend edgeLobeLists $lobes
        set edgePeak [LargestLobe $lobes]
        if {abs($edgePeak) > abs($peak)} {
            set peak $edgePeak
        }
        incr index
    }

    # Count against the common peak
    set limit [expr {$fraction * max(abs($peak), $reference)}]
    set worst 0
    set perEdge {}
    foreach lobes $edgeLobeLists {
        set count [CountLobes $lobes $limit]
        set worst [expr {max($worst, $count)}]
        lappend perEdge [list [LargestLobe $lobes] $count]
    }
    list $peak $worst $perEdge
}

# Time after t_start during which any of the waveforms lies outside low to
# high, with the edges found by linear interpolation. waveforms is a list of
# value lists on the one time scale.
proc measure::time_outside {times waveforms low high t_start} {
    if {[catch {llength $waveforms} count] || $count == 0} {
        Fail time_outside "no waveforms"
    }
    set checked {}
    foreach values $waveforms {
        lassign [Waveform time_outside $times $values] scale values
        lappend checked $values
    }
    set times   $scale
    set low     [Number time_outside low $low]
    set high    [Number time_outside high $high]
    set t_start [Number time_outside t_start $t_start]
    if {$low >= $high} {
        Fail time_outside "low $low is not below high $high"
    }
    if {$t_start < [lindex $times 0] || $t_start >= [lindex $times end]} {
        Fail time_outside "t_start $t_start s lies outside the data"
    }

    set total 0.0
    for {set k 0} {$k < [llength $times] - 1} {incr k} {
        set ta [lindex $times $k]
        set tb [lindex $times $k+1]
        if {$tb <= $t_start || $tb <= $ta} {
            continue
        }

        # Outside parts of this segment, for every waveform
        set parts {}
        foreach values $checked {
            set va [lindex $values $k]
            set vb [lindex $values $k+1]
            foreach bound [list $low $high] side {-1 1} {
                set da [expr {$side * ($va - $bound)}]
                set db [expr {$side * ($vb - $bound)}]
                if {$da <= 0.0 && $db <= 0.0} {
                    continue
                }
                if {$da > 0.0 && $db > 0.0} {
                    lappend parts [list $ta $tb]
                    continue
                }
                set edge [expr {$ta + ($tb - $ta) * $da / ($da - $db)}]
                if {$da > 0.0} {
                    lappend parts [list $ta $edge]
                } else {
                    lappend parts [list $edge $tb]
                }
            }
        }

        # Union of the parts after t_start
        set reach [expr {max($ta, $t_start)}]
        foreach part [lsort -real -index 0 $parts] {
            lassign $part from to
            set from [expr {max($from, $reach)}]
            if {$to > $from} {
                set total [expr {$total + $to - $from}]
                set reach $to
            }
        }
    }
    return $total
}

# ---------------------------------------------------------------------------
# Charge of a transient after an edge
# ---------------------------------------------------------------------------

namespace eval measure {
    namespace export edge_charge
}

# Mean of a waveform over [start, stop], by the trapezoidal rule
proc measure::Mean {times values start stop} {
    set first [Locate $times $start]
    set last  [Locate $times $stop]
    set previousTime  $start
    set previousValue [ValueAt $times $values $first $start]
    set area 0.0
    for {set k [expr {$first + 1}]} {$k <= $last} {incr k} {
        set time [lindex $times $k]
        if {$time <= $start || $time >= $stop} {
            continue
        }
        set value [lindex $values $k]
        set area [expr {$area + 0.5 * ($time - $previousTime) * ($value + $previousValue)}]
        set previousTime  $time
        set previousValue $value
    }
    set value [ValueAt $times $values $last $stop]
    set area [expr {$area + 0.5 * ($stop - $previousTime) * ($value + $previousValue)}]
    expr {$area / ($stop - $start)}
}

# The charge is the running integral of the waveform less its steady value
# from the edge on, taken where its magnitude is largest in the window, so a
# pulse that swings both ways still counts its larger lobe. The steady value
# is the mean over [steady_start, steady_stop]. Returns {charge peak}, both
# signed, the peak being the largest deviation from the steady value.
proc measure::edge_charge {times values edge window steady_start steady_stop} {
    lassign [Waveform edge_charge $times $values] times values
    set edge         [Number edge_charge edge $edge]
    set window       [Number edge_charge window $window]
    set steady_start [Number edge_charge steady_start $steady_start]
    set steady_stop  [Number edge_charge steady_stop $steady_stop]
    if {$window <= 0.0} {
        Fail edge_charge "window is not positive: $window"
    }
    if {$steady_stop <= $steady_start} {
        Fail edge_charge "the steady window from $steady_start to\
            $steady_stop s spans no time"
    }
    set first [lindex $times 0]
    set end   [lindex $times end]
    foreach {what time} [list edge $edge "window end" [expr {$edge + $window}] \
            "steady start" $steady_start "steady stop" $steady_stop] {
        if {$time < $first || $time > $end} {
            Fail edge_charge "$what ($time s) lies outside the data\
                ($first to $end s)"
        }
    }

    set steady [Mean $times $values $steady_start $steady_stop]
    set stop   [expr {$edge + $window}]
    set index  [Locate $times $edge]
    set previousTime  $edge
    set previousValue [expr {[ValueAt $times $values $index $edge] - $steady}]
    set running 0.0
    set charge  0.0
    set peak    $previousValue
    for {set k [expr {$index + 1}]} {$k < [llength $times]} {incr k} {
        set time [lindex $times $k]
        if {$time <= $edge} {
            continue
        }
        if {$time >= $stop} {
            set time  $stop
            set value [expr {[ValueAt $times $values [expr {$k - 1}] $stop] - $steady}]
        } else {
            set value [expr {[lindex $values $k] - $steady}]
        }
        set running [expr {$running
            + 0.5 * ($time - $previousTime) * ($value + $previousValue)}]
        if {abs($running) > abs($charge)} {
            set charge $running
        }
        if {abs($value) > abs($peak)} {
            set peak $value
        }
        if {$time >= $stop} {
            break
        }
        set previousTime  $time
        set previousValue $value
    }
    list $charge $peak
}

# ---------------------------------------------------------------------------
# Spectra
# ---------------------------------------------------------------------------

namespace eval measure {
    namespace export spectrum thd_db tone_settle compression_db
}

# points samples from start on, spaced (stop - start)/points, by linear
# interpolation between the simulator's points. The bench must hold the
# time step well under the spacing, so that the interpolation adds no
# harmonics of its own.
proc measure::Resample {times values start stop points} {
    set step  [expr {($stop - $start) / double($points)}]
    set index [Locate $times $start]
    set last  [expr {[llength $times] - 2}]
    set samples {}
    for {set k 0} {$k < $points} {incr k} {
        set time [expr {$start + $k * $step}]
        while {$index < $last && [lindex $times $index+1] <= $time} {
            incr index
        }
        lappend samples [ValueAt $times $values $index $time]
    }
    return $samples
}

# Radix-2 FFT of a real sequence, as a list of {re im} pairs
proc measure::Fft {samples} {
    variable pi
    set count [llength $samples]
    set bits  [expr {int(round(log($count) / log(2)))}]

    # bit-reversed order
    for {set k 0} {$k < $count} {incr k} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($k >> $bit) & 1)}]
        }
        set re($reversed) [lindex $samples $k]
        set im($reversed) 0.0
    }

    # butterflies
    for {set size 2} {$size <= $count} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos($angle * $j)}]
            set wi [expr {sin($angle * $j)}]
            for {set k $j} {$k < $count} {incr k $size} {
                set m [expr {$k + $half}]
                set tr [expr {$wr * $re($m) - $wi * $im($m)}]
                set ti [expr {$wr * $im($m) + $wi * $re($m)}]
                set re($m) [expr {$re($k) - $tr}]
                set im($m) [expr {$im($k) - $ti}]
                set re($k) [expr {$re($k) + $tr}]
                set im($k) [expr {$im($k) + $ti}]
            }
        }
    }

    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [list $re($k) $im($k)]
    }
    return $result
}

# Amplitude spectrum of [t_start, t_stop] from points uniform samples, a
# power of 2, with no window: a tone is read exactly only when the record
# holds a whole number of its periods. Returns a dict of freqs and
# amplitudes (peak) from DC to half the sample rate.
proc measure::spectrum {times values t_start t_stop points} {
    lassign [Waveform spectrum $times $values] times values
    set t_start [Number spectrum t_start $t_start]
    set t_stop  [Number spectrum t_stop $t_stop]
    set points  [Integer spectrum points $points 8 1048576]
    if {$points & ($points - 1)} {
        Fail spectrum "points is not a power of 2: $points"
    }
    if {$t_stop <= $t_start} {
        Fail spectrum "the record from $t_start to $t_stop s spans no time"
    }
    set slack [expr {1e-9 * ($t_stop - $t_start)}]
    if {$t_start < [lindex $times 0] - $slack || $t_stop > [lindex $times end] + $slack} {
        Fail spectrum "the record from $t_start to $t_stop s lies outside the\
            data ([lindex $times 0] to [lindex $times end] s)"
    }
    set t_start [Window $times $t_start]
    set t_stop  [Window $times $t_stop]

    set bins [Fft [Resample $times $values $t_start $t_stop $points]]
    set resolution [expr {1.0 / ($t_stop - $t_start)}]
    set freqs {}
    set amplitudes {}
    for {set k 0} {$k <= $points / 2} {incr k} {
        lassign [lindex $bins $k] re im
        set scale [expr {($k == 0 || $k == $points / 2) ? 1.0 : 2.0}]
        lappend freqs [expr {$k * $resolution}]
        lappend amplitudes [expr {$scale * hypot($re, $im) / $points}]
    }
    dict create freqs $freqs amplitudes $amplitudes
}

# Total harmonic distortion of a tone, harmonics 2 to harmonics, over
# cycles whole periods from t_start, in dB of the fundamental
proc measure::thd_db {times values freq t_start cycles harmonics} {
    set freq      [Number thd_db frequency $freq]
    set t_start   [Number thd_db t_start $t_start]
    set cycles    [Integer thd_db cycles $cycles 1 100000]
    set harmonics [Integer thd_db harmonics $harmonics 2 100]
    if {$freq <= 0.0} {
        Fail thd_db "frequency is not positive: $freq"
    }

    # 64 samples a period at least, and every harmonic below half the rate
    set points 8
    while {$points < 64 * $cycles || $points <= 2 * $harmonics * $cycles} {
        set points [expr {2 * $points}]
    }
    set t_stop [expr {$t_start + $cycles / $freq}]
    if {[catch {spectrum $times $values $t_start $t_stop $points} result]} {
        Fail thd_db [regsub {^measure::spectrum: } $result {}]
    }
    set amplitudes [dict get $result amplitudes]

    set fundamental [lindex $amplitudes $cycles]
    if {$fundamental == 0.0} {
        Fail thd_db "the fundamental is zero"
    }
    set sum 0.0
    for {set harmonic 2} {$harmonic <= $harmonics} {incr harmonic} {
        set sum [expr {$sum + [lindex $amplitudes [expr {$harmonic * $cycles}]] ** 2}]
    }
    if {$sum == 0.0} {
        Fail thd_db "every harmonic is zero"
    }
    expr {10.0 * log10($sum) - 20.0 * log10($fundamental)}
}

# ---------------------------------------------------------------------------
# Settling of a tone after a change
# ---------------------------------------------------------------------------

# The final waveform is the mean and the tone fitted over the last
# final_cycles periods before t_stop. The settling time is taken from
# t_change to where the waveform last leaves that fit by more than
# tolerance times the fitted amplitude, the crossing interpolated.
proc measure::tone_settle {times values freq t_change t_stop final_cycles tolerance} {
    lassign [Waveform tone_settle $times $values] times values
    set freq         [Number tone_settle frequency $freq]
    set t_change     [Number tone_settle t_change $t_change]
    set t_stop       [Number tone_settle t_stop $t_stop]
    set final_cycles [Integer tone_settle final_cycles $final_cycles 1 100000]
    set tolerance    [Number tone_settle tolerance $tolerance]
    if {$freq <= 0.0} {
        Fail tone_settle "frequency is not positive: $freq"
    }
    if {$tolerance <= 0.0} {
        Fail tone_settle "tolerance is not positive: $tolerance"
    }
    set fit_start [expr {$t_stop - $final_cycles / $freq}]
    if {$fit_start <= $t_change} {
        Fail tone_settle "the final $final_cycles periods start at $fit_start s,\
            not after the change at $t_change s"
    }
    set slack [expr {1e-9 / $freq}]
    foreach {what time} [list change $t_change stop $t_stop] {
        if {$time < [lindex $times 0] - $slack || $time > [lindex $times end] + $slack} {
            Fail tone_settle "the $what at $time s lies outside the data\
                ([lindex $times 0] to [lindex $times end] s)"
        }
    }
    set t_change [Window $times $t_change]
    set t_stop   [Window $times $t_stop]

    variable pi
    set omega [expr {2.0 * $pi * $freq}]
    set mean [Mean $times $values $fit_start $t_stop]
    lassign [Phasor $times $values $freq $fit_start $t_stop] a b
    set amplitude [expr {hypot($a, $b)}]
    if {$amplitude == 0.0} {
        Fail tone_settle "the final amplitude is zero"
    }
    set limit [expr {$tolerance * $amplitude}]

    set settled $t_change
    set previousTime  {}
    set previousError {}
    set index [Locate $times $t_change]
    for {set k $index} {$k < [llength $times]} {incr k} {
        set time [lindex $times $k]
        if {$time < $t_change} {
            continue
        }
        if {$time > $t_stop} {
            break
        }
        set angle [expr {$omega * ($time - $fit_start)}]
        set error [expr {abs([lindex $values $k] - $mean - $a * cos($angle)
            - $b * sin($angle))}]
        if {$previousTime ne {} && $previousError > $limit && $error <= $limit} {
            set settled [expr {$previousTime + ($time - $previousTime)
                * ($previousError - $limit) / ($previousError - $error)}]
        } elseif {$error > $limit} {
            set settled $time
        }
        set previousTime  $time
        set previousError $error
    }
    if {$settled > $fit_start} {
        Fail tone_settle "the waveform leaves the fit at $settled s, inside the\
            final periods, so the record ends before settling"
    }
    expr {$settled - $t_change}
}

# ---------------------------------------------------------------------------
# Large-signal transfer
# ---------------------------------------------------------------------------

# Slope at zero input from the two points either side of it, and the
# compression of the secant from zero to each end against that slope.
# Returns a dict of slope, offset (output at zero input), low_db and
# high_db, the last two negative where the transfer compresses.
proc measure::compression_db {inputs outputs} {
    set inputs  [Numbers compression_db inputs $inputs]
    set outputs [Numbers compression_db outputs $outputs]
    SameLength compression_db inputs $inputs outputs $outputs
    set previous {}
    set index 0
    foreach input $inputs {
        if {$previous ne {} && $input <= $previous} {
            Fail compression_db "input element $index ($input) does not rise"
        }
        set previous $input
        incr index
    }
    set low  [lindex $inputs 0]
    set high [lindex $inputs end]
    if {$low >= 0.0 || $high <= 0.0} {
        Fail compression_db "the inputs from $low to $high do not span zero"
    }

    set above 0
    while {[lindex $inputs $above] <= 0.0} {
        incr above
    }
    set below [expr {$above - 1}]
    if {[lindex $inputs $below] == 0.0 && $below > 0} {
        incr below -1
    }
    set x0 [lindex $inputs $below]
    set x1 [lindex $inputs $above]
    set y0 [lindex $outputs $below]
    set y1 [lindex $outputs $above]
    set slope  [expr {($y1 - $y0) / ($x1 - $x0)}]
    set offset [expr {$y0 - $slope * $x0}]
    if {$slope == 0.0} {
        Fail compression_db "the slope at zero input is zero"
    }

    set result [dict create slope $slope offset $offset]
    foreach name {low_db high_db} input [list $low $high] \
            output [list [lindex $outputs 0] [lindex $outputs end]] {
        set ratio [expr {($output - $offset) / ($input * $slope)}]
        if {$ratio <= 0.0} {
            Fail compression_db "the output at $input does not follow the\
                sign of the slope"
        }
        dict set result $name [expr {20.0 * log10($ratio)}]
    }
    return $result
}
