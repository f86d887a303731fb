# ---------------------------------------------------------------------------
# model_deck.tcl   Model cascade deck, parameter file and runs
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide model_deck 1.0

namespace eval model {
    namespace export defaults write_params deck word_lines change_lines
    namespace export sequence_lines simulate

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Ideal stages, 30 MHz node-A poles, 1.6 GHz X poles and 200 Ohm inputs
    variable defaults {
        coarse_wc      3
        coarse_gm_fb   0.45e-3
        coarse_ca0     2.4e-12
        coarse_cc1     -1.8e-12
        coarse_tx0     0.1e-9
        coarse_txc1    0
        coarse_iq      42.5e-6
        coarse_k3      0
        coarse_vin     1.68
        coarse_gx      0
        coarse_gl0     5e-3
        coarse_glc1    0
        coarse_tl0     0.1e-9
        coarse_tlc1    0
        coarse_vout    1.65
        coarse_rout    1e7
        coarse_icm     0
        coarse_tau     2e-9
        coarse_qinj    0
        coarse_vsw     0.05
        fine_w0        1
        fine_w1        2
        fine_w2        4
        fine_gm_fb     0.45e-3
        fine_ca0       2.4e-12
        fine_cf0       -0.3e-12
        fine_cf1       -0.6e-12
        fine_cf2       -1.2e-12
        fine_tx0       0.1e-9
        fine_txf0      0
        fine_txf1      0
        fine_txf2      0
        fine_iq        42.5e-6
        fine_k3        0
        fine_vin       1.68
        fine_gx        0
        fine_gl0       5e-3
        fine_glf0      0
        fine_glf1      0
        fine_glf2      0
        fine_tl0       0.1e-9
        fine_tlf0      0
        fine_tlf1      0
        fine_tlf2      0
        fine_vout      1.65
        fine_rout      1e7
        fine_icm       0
        fine_tau       2e-9
        fine_qinj      0
        fine_vsw       0.05
    }
}

proc model::Fail {caller message} {
    return -code error -errorcode [list MODEL $caller] "model::$caller: $message"
}

proc model::defaults {} {
    variable defaults
    return $defaults
}

# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

# Every parameter is written, the defaults standing in for those not given.
# A name that the deck does not know is refused, because ngspice would read
# it as a parameter of its own and leave the default in place.
proc model::write_params {path params} {
    variable defaults
    set values $defaults
    dict for {name value} $params {
        if {![dict exists $defaults $name]} {
            Fail write_params "unknown parameter \"$name\""
        }
        if {![string is double -strict $value]
                || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            Fail write_params "$name is not a finite number: \"$value\""
        }
        dict set values $name $value
    }

    set channel [open $path w]
    puts $channel "* [file tail $path]   Stage model parameters"
    dict for {name value} $values {
        puts $channel [format ".param %-14s = %.12g" $name $value]
    }
    close $channel
    return $path
}

# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

# The header defaults to the one signoff gives a command bench, and the
# compiled models to those of make model.
proc model::deck {params control {header ""} {osdi ""}} {
    variable root
    global env
    if {$header eq ""} {
        if {![info exists env(SIGNOFF_HEADER)] || $env(SIGNOFF_HEADER) eq ""} {
            Fail deck "no header given and SIGNOFF_HEADER is not set"
        }
        set header $env(SIGNOFF_HEADER)
    }
    if {$osdi eq ""} {
        set osdi [file join $root build model]
    }

    set channel [open [file join $root benches model_cascade.sp] r]
    set template [read $channel]
    close $channel

    string map [list \
        @HEADER@      [file normalize $header] \
        @FIXTURE@     [file join $root benches fixture.sp] \
        @PARAMS@      [file normalize $params] \
        @OSDI_COARSE@ [file join [file normalize $osdi] coarse_stage.osdi] \
        @OSDI_FINE@   [file join [file normalize $osdi] fine_stage.osdi] \
        @CONTROL@     $control] $template
}

# Pin levels of one word, as a dict from pin source to bit
proc model::Levels {caller coarse fine pd} {
    if {$coarse ni {0 1} || $pd ni {0 1}
            || ![string is integer -strict $fine] || $fine < 0 || $fine > 7} {
        Fail $caller "no such word: coarse $coarse, fine $fine, pd $pd"
    }
    dict create coarse $coarse fine0 [expr {$fine & 1}] \
        fine1 [expr {($fine >> 1) & 1}] fine2 [expr {$fine >> 2}] pd $pd
}

# Control lines that drive the pins with one word and clear every step.
# Fine code 7 is driven as it is, and the model clamps it.
proc model::word_lines {coarse fine {pd 0}} {
    set lines {}
    dict for {pin bit} [Levels word_lines $coarse $fine $pd] {
        lappend lines [expr {$bit ? "alter v$pin dc = \$&supply" \
                                  : "alter v$pin dc = 0"}] \
            "alter @vs$pin\[pwl\] = \[ 0 0 1 0 \]"
    }
    join $lines \n
}

# Control lines for a transient that starts at one word and changes to
# another at time, each changed pin moving in edge seconds. A word is
# {coarse fine} or {coarse fine pd}.
proc model::change_lines {from to time {edge 0.1e-9}} {
    set start [Levels change_lines {*}[lrange [concat $from 0] 0 2]]
    set end   [Levels change_lines {*}[lrange [concat $to 0] 0 2]]
    set lines [list [word_lines {*}$from]]
    dict for {pin bit} $end {
        set sign [expr {$bit - [dict get $start $pin]}]
        if {$sign == 0} {
            continue
        }
        set level [expr {$sign > 0 ? "\$&supply" : "-\$&supply"}]
        lappend lines [format "alter @vs%s\[pwl\] = \[ 0 0 %.9g 0 %.9g %s \]" \
            $pin $time [expr {$time + $edge}] $level]
    }
    join $lines \n
}

# Control lines for a transient through a sequence of words, the first
# from time zero and each later one from its entry in times, each changed
# pin moving in edge seconds
proc model::sequence_lines {words times {edge 0.1e-9}} {
    if {[llength $words] < 2 || [llength $times] != [llength $words] - 1} {
        Fail sequence_lines "[llength $words] words need [expr {max(1, [llength $words] - 1)}]\
            change times, [llength $times] given"
    }
    set previous 0.0
    foreach time $times {
        if {![string is double -strict $time] || $time <= $previous + $edge} {
            Fail sequence_lines "change time \"$time\" does not follow the one\
                before it by more than the edge"
        }
        set previous $time
    }
    set levels [lmap word $words {
        Levels sequence_lines {*}[lrange [concat $word 0] 0 2]
    }]

    set lines [list [word_lines {*}[lindex $words 0]]]
    # step levels by (bit - first bit) modulo 3: 0, 1 and -1
    set supply {0 "\$&supply" "-\$&supply"}
    dict for {pin start} [lindex $levels 0] {
        set points {0 0}
        set level $start
        foreach time $times word [lrange $levels 1 end] {
            set bit [dict get $word $pin]
            if {$bit == $level} {
                continue
            }
            lappend points [format %.9g $time] [lindex $supply [expr {($level - $start) % 3}]] \
                [format %.9g [expr {$time + $edge}]] [lindex $supply [expr {($bit - $start) % 3}]]
            set level $bit
        }
        if {[llength $points] > 2} {
            lappend lines "alter @vs$pin\[pwl\] = \[ [join $points] \]"
        }
    }
    join $lines \n
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

# ngspice exits with 0 after many errors in batch mode, an unknown model
# parameter or a failed operating point among them, so its log is read too.
proc model::simulate {dir name text} {
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        Fail simulate "ngspice failed on $name: $message"
    }

    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation interrupted|aborted|unknown parameter|timestep too small|could not be simulated} $line]} {
            Fail simulate "ngspice failed on $name: [string trim $line]"
        }
    }
    return $log
}
