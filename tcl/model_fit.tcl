# ---------------------------------------------------------------------------
# model_fit.tcl   Stage model parameters from transistor runs
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide model_fit 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval modelfit {
    namespace export bit_x bit_weight node_capacitance pole_hz pole_at pole_from_phase odd_fit \
        k3_term tone_phasor im3_ratio k3_from_im3 step_moment change_charge \
        gain_lag change_tau injection read_numbers read_response gain_errors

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
# Pole and node capacitance
# ---------------------------------------------------------------------------

# Pole of a stage response: the -3 dB frequency against its first point
proc modelfit::pole_hz {freqs mags} {
    if {[catch {measure::bandwidth_3db $freqs $mags} pole]} {
        Fail pole_hz $pole
    }
    return $pole
}

# Single pole that gives a response's magnitude at freq, against its first
# point, the magnitude taken between grid points on log scales
proc modelfit::pole_at {freqs mags freq} {
    if {[catch {measure::Frequencies pole_at $freqs} freqs]} {
        Fail pole_at $freqs
    }
    if {[catch {measure::Numbers pole_at magnitudes $mags} mags]} {
        Fail pole_at $mags
    }
    if {[llength $freqs] != [llength $mags]} {
        Fail pole_at "[llength $freqs] frequencies but [llength $mags] magnitudes"
    }
    set freq [Number pole_at frequency $freq]
    set first [lindex $mags 0]
    if {$first <= 0.0} {
        Fail pole_at "the first magnitude is not positive: $first"
    }
    for {set k 0} {$k < [llength $freqs] - 1} {incr k} {
        set f0 [lindex $freqs $k]
        set f1 [lindex $freqs $k+1]
        if {$freq < $f0 || $freq > $f1} {
            continue
        }
        set m0 [expr {[lindex $mags $k] / $first}]
        set m1 [expr {[lindex $mags $k+1] / $first}]
        if {$m0 <= 0.0 || $m1 <= 0.0} {
            Fail pole_at "the magnitude is not positive near $freq Hz"
        }
        set weight [expr {log($freq / $f0) / log($f1 / $f0)}]
        set m [expr {exp(log($m0) + $weight * (log($m1) - log($m0)))}]
        if {$m >= 1.0} {
            Fail pole_at "the response has not fallen at $freq Hz"
        }
        return [expr {$freq / sqrt(1.0 / ($m * $m) - 1.0)}]
    }
    Fail pole_at "$freq Hz lies outside the sweep"
}

# Single pole that gives a response's phase lag at freq, against its first
# point, the phase in radians taken between grid points
proc modelfit::pole_from_phase {freqs phases freq} {
    if {[catch {measure::Frequencies pole_from_phase $freqs} freqs]} {
        Fail pole_from_phase $freqs
    }
    if {[catch {measure::Numbers pole_from_phase phases $phases} phases]} {
        Fail pole_from_phase $phases
    }
    if {[llength $freqs] != [llength $phases]} {
        Fail pole_from_phase "[llength $freqs] frequencies but [llength $phases] phases"
    }
    set freq [Number pole_from_phase frequency $freq]
    set first [lindex $phases 0]
    for {set k 0} {$k < [llength $freqs] - 1} {incr k} {
        set f0 [lindex $freqs $k]
        set f1 [lindex $freqs $k+1]
        if {$freq < $f0 || $freq > $f1} {
            continue
        }
        set weight [expr {log($freq / $f0) / log($f1 / $f0)}]
        set lag [expr {$first - [lindex $phases $k]
            - $weight * ([lindex $phases $k+1] - [lindex $phases $k])}]
        if {$lag <= 0.0 || $lag >= acos(0.0)} {
            Fail pole_from_phase "a lag of $lag rad at $freq Hz fits no single pole"
        }

        # The first point already lags by about f0/f_p, which is added back.
        set lag [expr {$lag + [lindex $freqs 0] * tan($lag) / $freq}]
        return [expr {$freq / tan($lag)}]
    }
    Fail pole_from_phase "$freq Hz lies outside the sweep"
}

# C_A = gm_fb (1-x) / (2 pi f_p)
proc modelfit::node_capacitance {gm_fb x pole} {
    variable pi
    set gm_fb [Number node_capacitance gm_fb $gm_fb]
    set x     [Number node_capacitance x $x]
    set pole  [Number node_capacitance pole $pole]
    if {$gm_fb <= 0.0 || $pole <= 0.0} {
        Fail node_capacitance "gm_fb and the pole must be positive: $gm_fb, $pole"
    }
    if {$x < 0.0 || $x >= 1.0} {
        Fail node_capacitance "x lies outside 0 to 1: $x"
    }
    expr {$gm_fb * (1.0 - $x) / (2.0 * $pi * $pole)}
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
