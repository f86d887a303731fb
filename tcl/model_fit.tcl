# ---------------------------------------------------------------------------
# model_fit.tcl   Stage model parameters from transistor runs
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide model_fit 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval modelfit {
    namespace export bit_x bit_weight node_capacitance pole_hz odd_fit \
        k3_term read_numbers read_response gain_errors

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
