# ---------------------------------------------------------------------------
# model_fit.tcl   Stage model parameters from transistor runs
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide model_fit 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval modelfit {
    namespace export bit_x bit_weight pole_hz odd_fit \
        k3_term two_poles pole_zero input_branch bit_terms tone_phasor im3_ratio \
        k3_from_im3 step_moment change_charge gain_lag change_tau injection \
        read_numbers read_response gain_errors

    variable pi [expr {acos(-1.0)}]
}

proc modelfit::Fail {caller message} {
    return -code error -errorcode [list MODELFIT $caller] \
        "modelfit::$caller: $message"
}

# measure's checks, with this namespace's error code
proc modelfit::Number {caller what value} {
    if {[catch {measure::Number $caller $what $value} number]} {
        Fail $caller "$what is not a finite number: \"$value\""
    }
    return $number
}

# ---------------------------------------------------------------------------
# Gain law
# ---------------------------------------------------------------------------

# x of a stage from its current gain, G = (1+x)/(1-x)
proc modelfit::bit_x {gain} {
    set gain [Number bit_x gain $gain]
    if {$gain <= 0.0} {
        Fail bit_x "gain must be positive: $gain"
    }
    expr {($gain - 1.0) / ($gain + 1.0)}
}

# Weight of one bit from the gain of its single-bit word, w = 2^n x, so
# scale is 4 for the coarse stage and 8 for the fine stage
proc modelfit::bit_weight {gain scale} {
    set scale [Number bit_weight scale $scale]
    if {$scale <= 0.0} {
        Fail bit_weight "scale must be positive: $scale"
    }
    expr {$scale * [bit_x $gain]}
}

# ---------------------------------------------------------------------------
# Pole
# ---------------------------------------------------------------------------

# Pole of a stage response: the -3 dB frequency against its first point
proc modelfit::pole_hz {freqs mags} {
    if {[catch {measure::bandwidth_3db $freqs $mags} pole]} {
        Fail pole_hz $pole
    }
    return $pole
}

# ---------------------------------------------------------------------------
# Odd-order transfer
# ---------------------------------------------------------------------------

# Least-squares fit y = a1 i + a3 i^3 to the odd part of a transfer swept
# symmetrically about zero. Offset and even terms cancel in the odd part.
# Returns {a1 a3}.
proc modelfit::odd_fit {inputs outputs} {
    if {[catch {measure::Numbers odd_fit inputs $inputs} inputs]} {
        Fail odd_fit $inputs
    }
    if {[catch {measure::Numbers odd_fit outputs $outputs} outputs]} {
        Fail odd_fit $outputs
    }
    if {[llength $inputs] != [llength $outputs]} {
        Fail odd_fit "[llength $inputs] inputs but [llength $outputs] outputs"
    }
    set count [llength $inputs]
    if {$count < 5} {
        Fail odd_fit "a sweep needs at least 5 points, not $count"
    }
    set span [expr {max(abs([lindex $inputs 0]), abs([lindex $inputs end]))}]
    for {set k 0} {$k < $count} {incr k} {
        set forward [lindex $inputs $k]
        set mirror  [lindex $inputs end-$k]
        if {abs($forward + $mirror) > 1e-6 * $span} {
            Fail odd_fit "the sweep is not symmetric about zero at point $k"
        }
    }

    # Normal equations on u = i/span
    set s2 0.0
    set s4 0.0
    set s6 0.0
    set t1 0.0
    set t3 0.0
    for {set k 0} {$k < $count} {incr k} {
        set u [expr {[lindex $inputs $k] / $span}]
        set odd [expr {0.5 * ([lindex $outputs $k] - [lindex $outputs end-$k])}]
        set s2 [expr {$s2 + $u**2}]
        set s4 [expr {$s4 + $u**4}]
        set s6 [expr {$s6 + $u**6}]
        set t1 [expr {$t1 + $u * $odd}]
        set t3 [expr {$t3 + $u**3 * $odd}]
    }
    set det [expr {$s2 * $s6 - $s4 * $s4}]
    if {$det <= 0.0} {
        Fail odd_fit "the sweep has too few distinct points"
    }
    set b1 [expr {($t1 * $s6 - $t3 * $s4) / $det}]
    set b3 [expr {($s2 * $t3 - $s4 * $t1) / $det}]
    list [expr {$b1 / $span}] [expr {$b3 / $span**3}]
}

# k3 of y = G i (1 + k3 (i/iq)^2) from the fitted a1 and a3
proc modelfit::k3_term {a1 a3 iq} {
    set a1 [Number k3_term a1 $a1]
    set a3 [Number k3_term a3 $a3]
    set iq [Number k3_term iq $iq]
    if {$a1 == 0.0 || $iq <= 0.0} {
        Fail k3_term "a1 must not be zero and iq must be positive: $a1, $iq"
    }
    expr {$a3 * $iq * $iq / $a1}
}

# ---------------------------------------------------------------------------
# Stage response and input impedance
# ---------------------------------------------------------------------------

# Least-squares solution of rows {coefficients... rhs weight}, by the
# normal equations and Gaussian elimination with partial pivoting
proc modelfit::Solve {caller rows count} {
    set matrix [lrepeat $count [lrepeat $count 0.0]]
    set vector [lrepeat $count 0.0]
    foreach row $rows {
        set weight [lindex $row end]
        set rhs    [lindex $row end-1]
        for {set i 0} {$i < $count} {incr i} {
            set ci [lindex $row $i]
            for {set j 0} {$j < $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $weight * $ci * [lindex $row $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] + $weight * $ci * $rhs}]
        }
    }
    set scale 0.0
    foreach line $matrix {
        foreach value $line {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < $count} {incr r} {
            if {abs([lindex $matrix $r $i]) > abs([lindex $matrix $pivot $i])} {
                set pivot $r
            }
        }
        if {abs([lindex $matrix $pivot $i]) <= 1e-12 * $scale} {
            Fail $caller "the data do not fix every term"
        }
        set line [lindex $matrix $i]
        lset matrix $i [lindex $matrix $pivot]
        lset matrix $pivot $line
        set value [lindex $vector $i]
        lset vector $i [lindex $vector $pivot]
        lset vector $pivot $value
        for {set r [expr {$i + 1}]} {$r < $count} {incr r} {
            set factor [expr {[lindex $matrix $r $i] / [lindex $matrix $i $i]}]
            for {set c $i} {$c < $count} {incr c} {
                lset matrix $r $c [expr {[lindex $matrix $r $c] - $factor * [lindex $matrix $i $c]}]
            }
            lset vector $r [expr {[lindex $vector $r] - $factor * [lindex $vector $i]}]
        }
    }
    set solution [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set c [expr {$i + 1}]} {$c < $count} {incr c} {
            set sum [expr {$sum - [lindex $matrix $i $c] * [lindex $solution $c]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $solution
}

# Checked points {omega re im} of a complex response up to fmax, with
# omega in units of 2 pi fmax so that the normal equations stay balanced
proc modelfit::Points {caller freqs reals imags fmax} {
    variable pi
    if {[catch {measure::Frequencies $caller $freqs} freqs]} {
        Fail $caller $freqs
    }
    foreach what {reals imags} {
        if {[catch {measure::Numbers $caller $what [set $what]} $what]} {
            Fail $caller [set $what]
        }
    }
    if {[llength $freqs] != [llength $reals] || [llength $freqs] != [llength $imags]} {
        Fail $caller "[llength $freqs] frequencies but [llength $reals] real and\
            [llength $imags] imaginary parts"
    }
    set fmax [Number $caller fmax $fmax]
    set points {}
    foreach freq $freqs re $reals im $imags {
        if {$freq <= $fmax} {
            lappend points [list [expr {$freq / $fmax}] $re $im]
        }
    }
    if {[llength $points] < 6} {
        Fail $caller "only [llength $points] points lie below $fmax Hz"
    }
    list $points [expr {2.0 * $pi * $fmax}]
}

# RMS of |fit - data| over the points, against the fit's DC value
proc modelfit::Residual {points numerator denominator} {
    set sum 0.0
    foreach point $points {
        lassign $point w re im
        lassign $numerator n0 n1
        lassign $denominator d1 d2
        set fit [measure::Div residual [list $n0 [expr {$n1 * $w}]] \
            [list [expr {1.0 - $d2 * $w * $w}] [expr {$d1 * $w}]]]
        set sum [expr {$sum + ([lindex $fit 0] - $re) ** 2 + ([lindex $fit 1] - $im) ** 2}]
    }
    expr {sqrt($sum / [llength $points]) / abs($n0)}
}

# Stage transfer H = G / ((1 + s tau1)(1 + s tau2)) from its complex
# response up to fmax. Levy's linearised fit is repeated with the weights of
# Sanathanan and Koerner, so that the high end does not dominate. Returns
# {gain tau1 tau2 residual}, tau1 the larger, or fails on complex poles.
proc modelfit::two_poles {freqs reals imags fmax} {
    lassign [Points two_poles $freqs $reals $imags $fmax] points scale
    set a1 0.0
    set a2 0.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set rows {}
        foreach point $points {
            lassign $point w re im
            set weight [expr {1.0 / ((1.0 - $a2 * $w * $w) ** 2 + ($a1 * $w) ** 2)}]
            lappend rows [list 1.0 [expr {$w * $im}] [expr {$w * $w * $re}] $re $weight] \
                [list 0.0 [expr {-$w * $re}] [expr {$w * $w * $im}] $im $weight]
        }
        lassign [Solve two_poles $rows 3] gain a1 a2
    }
    if {$gain == 0.0 || $a1 <= 0.0 || $a2 <= 0.0} {
        Fail two_poles "the response is not low-pass of second order:\
            a1 $a1, a2 $a2 (units of 1/(2 pi fmax))"
    }
    set discriminant [expr {$a1 * $a1 - 4.0 * $a2}]
    if {$discriminant < 0.0} {
        Fail two_poles "the fitted poles are complex: a1 [expr {$a1 / $scale}] s,\
            a2 [expr {$a2 / $scale / $scale}] s2"
    }
    set root [expr {sqrt($discriminant)}]
    set tau1 [expr {($a1 + $root) / 2.0 / $scale}]
    set tau2 [expr {($a1 - $root) / 2.0 / $scale}]
    list $gain $tau1 $tau2 [Residual $points [list $gain 0.0] [list $a1 $a2]]
}

# Impedance Z = r0 (1 + s tauz) / (1 + s taup) from its complex values up to
# fmax, by the same weighted fit. Returns {r0 tauz taup residual}.
proc modelfit::pole_zero {freqs reals imags fmax} {
    lassign [Points pole_zero $freqs $reals $imags $fmax] points scale
    set taup 0.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set rows {}
        foreach point $points {
            lassign $point w re im
            set weight [expr {1.0 / (1.0 + ($taup * $w) ** 2)}]
            lappend rows [list 1.0 0.0 [expr {$w * $im}] $re $weight] \
                [list 0.0 $w [expr {-$w * $re}] $im $weight]
        }
        lassign [Solve pole_zero $rows 3] r0 r0tauz taup
    }
    if {$r0 <= 0.0 || $taup <= 0.0 || $r0tauz <= 0.0} {
        Fail pole_zero "no positive pole and zero fit: r0 $r0, zero [expr {$r0tauz / $r0}],\
            pole $taup (units of 1/(2 pi fmax))"
    }
    set tauz [expr {$r0tauz / $r0}]
    list $r0 [expr {$tauz / $scale}] [expr {$taup / $scale}] \
        [Residual $points [list $r0 $r0tauz] [list $taup 0.0]]
}

# Input of a follower stage as a circuit, from r0, tauz and taup of its
# impedance: the X node's own conductance gx, in parallel with the loop's
# conductance gl behind its time constant tl, Y = gx + gl / (1 + s tl).
# The impedance must rise with frequency (tauz > taup). Returns {gx gl tl}.
proc modelfit::input_branch {r0 tauz taup} {
    set r0   [Number input_branch r0 $r0]
    set tauz [Number input_branch tauz $tauz]
    set taup [Number input_branch taup $taup]
    if {$r0 <= 0.0 || $taup <= 0.0} {
        Fail input_branch "r0 and taup must be positive: $r0, $taup"
    }
    if {$tauz <= $taup} {
        Fail input_branch "the impedance does not rise: tauz $tauz s, taup $taup s"
    }
    set gx [expr {$taup / ($r0 * $tauz)}]
    list $gx [expr {1.0 / $r0 - $gx}] $tauz
}

# Least-squares terms t0 + t1 b1 + ... of a value over words, each word
# given by its bits. Returns {t0 t1 ...}.
proc modelfit::bit_terms {words values} {
    if {[catch {measure::Numbers bit_terms values $values} values]} {
        Fail bit_terms $values
    }
    if {[llength $words] != [llength $values]} {
        Fail bit_terms "[llength $words] words but [llength $values] values"
    }
    set count [expr {[llength [lindex $words 0]] + 1}]
    if {[llength $words] < $count} {
        Fail bit_terms "[llength $words] words cannot fix $count terms"
    }
    set rows {}
    foreach word $words value $values {
        if {[catch {measure::Numbers bit_terms bits $word} bits]} {
            Fail bit_terms $bits
        }
        if {[llength $bits] != $count - 1} {
            Fail bit_terms "word \"$word\" does not have [expr {$count - 1}] bits"
        }
        lappend rows [concat 1.0 $bits [list $value 1.0]]
    }
    Solve bit_terms $rows $count
}

# ---------------------------------------------------------------------------
# Two-tone intermodulation
# ---------------------------------------------------------------------------

# Phasor {re im} of one tone, x(t) = Re(P exp(j w t)) with t from zero, by
# a single-bin DFT over whole periods from t_start, trapezoidal on the
# simulator's own time points
proc modelfit::tone_phasor {times values freq t_start t_end} {
    variable pi
    if {[catch {measure::Waveform tone_phasor $times $values} waveform]} {
        Fail tone_phasor $waveform
    }
    lassign $waveform times values
    set freq    [Number tone_phasor frequency $freq]
    set t_start [Number tone_phasor t_start $t_start]
    set t_end   [Number tone_phasor t_end $t_end]
    if {$freq <= 0.0} {
        Fail tone_phasor "frequency is not positive: $freq"
    }
    if {[catch {measure::Cycles tone_phasor $times $freq $t_start $t_end} count]} {
        Fail tone_phasor $count
    }
    set start [measure::Window $times $t_start]
    set stop  [measure::Window $times [expr {$t_start + $count / $freq}]]
    # measure::Phasor counts phase from the window start, so turn it back to
    # t = 0.
    lassign [measure::Phasor $times $values $freq $start $stop] inPhase quadrature
    set phi [expr {2.0 * $pi * $freq * $start}]
    set re  [expr {$inPhase * cos($phi) - $quadrature * sin($phi)}]
    set im  [expr {-$quadrature * cos($phi) - $inPhase * sin($phi)}]
    list $re $im
}

# IM3 of one signal against its tones, as a complex ratio whose phase is
# that of the product against 2 theta1 - theta2 (lower) or 2 theta2 -
# theta1 (upper). Both sidebands are averaged.
proc modelfit::Im3Vector {caller phasors} {
    if {[catch {llength $phasors} count] || $count != 4} {
        Fail $caller "phasors must be four pairs {tone1 tone2 lower upper}: \"$phasors\""
    }
    set checked {}
    foreach what {tone1 tone2 lower upper} phasor $phasors {
        if {[catch {measure::Complex $caller $what $phasor} value]} {
            Fail $caller $value
        }
        lappend checked $value
    }
    lassign $checked tone1 tone2 lower upper
    set a1 [measure::Magnitude $tone1]
    set a2 [measure::Magnitude $tone2]
    if {$a1 == 0.0 || $a2 == 0.0} {
        Fail $caller "a tone has no amplitude"
    }
    set conj1 [list [lindex $tone1 0] [expr {-[lindex $tone1 1]}]]
    set conj2 [list [lindex $tone2 0] [expr {-[lindex $tone2 1]}]]
    set low  [measure::Div $caller $lower [measure::Mul [measure::Mul $tone1 $tone1] $conj2]]
    set high [measure::Div $caller $upper [measure::Mul [measure::Mul $tone2 $tone2] $conj1]]
    measure::Scale [expr {0.5 * $a1 * $a2}] [measure::Add $low $high]
}

# IM3 ratio that a stage adds, from the phasors {tone1 tone2 lower upper}
# of its input and of its output, with the input's own products taken off
# as vectors. Returns {ratio phase_deg}: the magnitude, and the phase of
# the product against that of a memoryless cubic term with k3 > 0.
proc modelfit::im3_ratio {input output} {
    set own [measure::Sub [Im3Vector im3_ratio $output] [Im3Vector im3_ratio $input]]
    set magnitude [measure::Magnitude $own]
    if {$magnitude == 0.0} {
        Fail im3_ratio "the stage adds no IM3 product"
    }
    list $magnitude [measure::PhaseDeg $own]
}

# k3 of f(i) = i (1 + k3 (i/iq)^2) from the IM3 ratio r = 3/4 k3 (A/iq)^2
# of two tones of amplitude A at the stage input
proc modelfit::k3_from_im3 {ratio amplitude iq} {
    set ratio     [Number k3_from_im3 ratio $ratio]
    set amplitude [Number k3_from_im3 amplitude $amplitude]
    set iq        [Number k3_from_im3 iq $iq]
    if {$amplitude <= 0.0 || $iq <= 0.0} {
        Fail k3_from_im3 "amplitude and iq must be positive: $amplitude, $iq"
    }
    expr {4.0 * $ratio * $iq * $iq / (3.0 * $amplitude * $amplitude)}
}

# ---------------------------------------------------------------------------
# Word change
# ---------------------------------------------------------------------------

# Window of a step: the value at the edge, the final value as the mean over
# [final_start, stop], and the mean over [edge, stop]
proc modelfit::StepWindow {caller times values edge stop final_start} {
    if {[catch {measure::Waveform $caller $times $values} waveform]} {
        Fail $caller $waveform
    }
    lassign $waveform times values
    set edge        [Number $caller edge $edge]
    set stop        [Number $caller stop $stop]
    set final_start [Number $caller final_start $final_start]
    if {!($edge < $final_start && $final_start < $stop)} {
        Fail $caller "times must run edge < final_start < stop:\
            $edge, $final_start, $stop"
    }
    if {$edge < [lindex $times 0] || $stop > [lindex $times end]} {
        Fail $caller "the window from $edge to $stop s lies outside the data"
    }
    set initial [measure::ValueAt $times $values [measure::Locate $times $edge] $edge]
    set final   [measure::Mean $times $values $final_start $stop]
    set mean    [measure::Mean $times $values $edge $stop]
    list $initial $final $mean
}

# First moment of a step from edge on, in seconds: the area between the
# normalised response and its final value
proc modelfit::step_moment {times values edge stop final_start} {
    lassign [StepWindow step_moment $times $values $edge $stop $final_start] \
        initial final mean
    if {$final == $initial} {
        Fail step_moment "the waveform does not step"
    }
    expr {($final - $mean) * ($stop - $edge) / ($final - $initial)}
}

# Charge of a waveform from edge on against its final value
proc modelfit::change_charge {times values edge stop final_start} {
    lassign [StepWindow change_charge $times $values $edge $stop $final_start] \
        initial final mean
    expr {($mean - $final) * ($stop - $edge)}
}

# First moment of the gain (1+xe)/(1-xe), in units of tau, while xe moves
# from x0 to x1 with tau. The gain law makes it differ from 1.
proc modelfit::gain_lag {x0 x1} {
    set x0 [Number gain_lag x0 $x0]
    set x1 [Number gain_lag x1 $x1]
    foreach x [list $x0 $x1] {
        if {$x <= -1.0 || $x >= 1.0} {
            Fail gain_lag "x lies outside -1 to 1: $x"
        }
    }
    if {$x0 == $x1} {
        Fail gain_lag "x does not change"
    }
    set g0 [expr {(1.0 + $x0) / (1.0 - $x0)}]
    set g1 [expr {(1.0 + $x1) / (1.0 - $x1)}]

    # e = exp(-t/tau), midpoint rule on (0, 1)
    set steps 4000
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set e [expr {($k + 0.5) / $steps}]
        set x [expr {$x1 + ($x0 - $x1) * $e}]
        set g [expr {(1.0 + $x) / (1.0 - $x)}]
        set sum [expr {$sum + ($g1 - $g) / (($g1 - $g0) * $e)}]
    }
    expr {$sum / $steps}
}

# tau of the model from the first moment of the differential output of a
# word change from x0 to x1
proc modelfit::change_tau {moment x0 x1} {
    set moment [Number change_tau moment $moment]
    if {$moment <= 0.0} {
        Fail change_tau "the moment must be positive: $moment"
    }
    expr {$moment / [gain_lag $x0 $x1]}
}

# qinj of the model from the common-mode charge of each output in a word
# change from x0 to x1
proc modelfit::injection {charge x0 x1} {
    set charge [Number injection charge $charge]
    set x0     [Number injection x0 $x0]
    set x1     [Number injection x1 $x1]
    if {$x0 == $x1} {
        Fail injection "x does not change"
    }
    expr {$charge / ($x1 - $x0)}
}

# ---------------------------------------------------------------------------
# Simulation output
# ---------------------------------------------------------------------------

# The numbers of a file that ngspice wrote with echo, exactly count of them
proc modelfit::read_numbers {path count} {
    if {![file isfile $path]} {
        Fail read_numbers "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} $text]
    if {[llength $fields] != $count} {
        Fail read_numbers "$path holds [llength $fields] fields, not $count"
    }
    set numbers {}
    set index 0
    foreach field $fields {
        lappend numbers [Number read_numbers "$path field $index" $field]
        incr index
    }
    return $numbers
}

# Frequency scale and every vector of a wrdata file, {freqs columns}
proc modelfit::read_response {path count} {
    if {[catch {measure::read_wrdata $path} data]} {
        Fail read_response $data
    }
    set columns [dict get $data columns]
    if {[llength $columns] != $count} {
        Fail read_response "$path holds [llength $columns] vectors, not $count"
    }
    list [dict get $data scale] $columns
}

# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------

# |model - transistor| in dB for each word, and the worst {value index}
proc modelfit::gain_errors {model transistor} {
    if {[catch {measure::worst_abs_error $model $transistor} worst]} {
        Fail gain_errors $worst
    }
    set errors [lmap m $model t $transistor {expr {abs($m - $t)}}]
    list $errors $worst
}
