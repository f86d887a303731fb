# ---------------------------------------------------------------------------
# model.test   Known-answer tests of the stage models in cascade
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set root    [file dirname $testDir]
source [file join $root tcl measure.tcl]
source [file join $root tcl model_deck.tcl]

# ---------------------------------------------------------------------------
# Run folder at tt
# ---------------------------------------------------------------------------

# The kit's .spiceinit loads the kit's own OSDI devices through $PDK, so
# every run starts in a folder that holds a copy of it, with PDK set.
set run [file join [temporaryDirectory] model-cascade]
file mkdir $run
set env(PDK) ihp-sg13g2
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
file copy -force [file join $kit .spiceinit] $run

set header [file join $run header.sp]
set channel [open $header w]
puts $channel "* header.sp   Kit models at tt, 3.3 V, 27 C"
foreach {library section} {
    cornerMOSlv.lib mos_tt
    cornerMOShv.lib mos_tt
    cornerRES.lib   res_typ
    cornerCAP.lib   cap_typ
} {
    puts $channel ".lib [file join $kit models $library] $section"
}
puts $channel ".option seed=1"
puts $channel ".temp 27"
puts $channel ".param vdd=3.3"
close $channel

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc Simulate {name params control} {
    global run header
    set paramFile [model::write_params [file join $run $name.inc] $params]
    set text [model::deck $paramFile $control $header [file join $run osdi]]
    model::simulate $run $name $text
}

# Figures printed as "name = number"
proc Figures {log} {
    set channel [open $log r]
    set figures {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

proc Within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

set output "i(v.xload.vsensep) - i(v.xload.vsensen)"
set save   "save v.xload.vsensep#branch v.xload.vsensen#branch"

# Response of one word from 100 kHz up, to response_C_F.txt
proc ResponseLines {coarse fine} {
    global output
    join [list [model::word_lines $coarse $fine] "ac dec 40 1e5 1e9" \
        "let response = mag($output)" \
        "wrdata response_${coarse}_$fine.txt response" "destroy"] \n
}

proc Response {coarse fine} {
    global run
    set table [measure::read_wrdata [file join $run response_${coarse}_$fine.txt]]
    list [dict get $table scale] [lindex [dict get $table columns] 0]
}

proc GainDb {coarse fine} {
    lassign [Response $coarse $fine] freqs mags
    expr {20.0 * log10([lindex $mags 0])}
}

proc BandwidthMhz {coarse fine} {
    lassign [Response $coarse $fine] freqs mags
    expr {[measure::bandwidth_3db $freqs $mags] / 1e6}
}

# Two tones of 0.25 uA at 5 and 6 MHz at maximum gain, 2 us settling
proc Im3Lines {} {
    global output
    join [list [model::word_lines 1 6] "tran 1n 5u 0 1n" \
        "let out_diff = $output" "wrdata im3.txt out_diff" "destroy"] \n
}

proc Im3Dbc {} {
    global run
    set table [measure::read_wrdata [file join $run im3.txt]]
    set times  [dict get $table scale]
    set values [lindex [dict get $table columns] 0]
    set amplitudes [lmap frequency {4e6 5e6 6e6 7e6} {
        measure::tone_amplitude $times $values $frequency 2e-6 5e-6
    }]
    lassign $amplitudes low first second high
    measure::im3_dbc $first $second $low $high
}

# ---------------------------------------------------------------------------
# Compilation
# ---------------------------------------------------------------------------

test model-compile-1 {OpenVAF compiles both stage models} -body {
    file mkdir [file join $run osdi]
    foreach stage {coarse_stage fine_stage} {
        exec openvaf [file join $root model $stage.va] \
            -o [file join $run osdi $stage.osdi] 2>@1
    }
    lmap stage {coarse_stage fine_stage} {
        file exists [file join $run osdi $stage.osdi]
    }
} -result {1 1}

# ---------------------------------------------------------------------------
# Ideal cascade
# ---------------------------------------------------------------------------

# One run at the defaults: the response of every pin word, power-down, and
# the two tones with no odd-order term.
set control [list $save]
foreach coarse {0 1} {
    foreach fine {0 1 2 3 4 5 6 7} {
        lappend control [ResponseLines $coarse $fine]
    }
}
lappend control [model::word_lines 1 6 1] "ac lin 1 100k 100k" \
    "let leak = mag($output)" {echo "pd_leak = $&leak"} "destroy" [Im3Lines]

test model-ideal-1 {the cascade runs at the defaults} -body {
    set idealLog [Simulate ideal {} [join $control \n]]
    file exists $idealLog
} -result 1

test model-gain-1 {every pin word has the ideal gain} -body {
    set misses {}
    foreach coarse {0 1} {
        foreach fine {0 1 2 3 4 5 6 7} {
            set gain  [GainDb $coarse $fine]
            set ideal [measure::ideal_gain_db $coarse $fine]
            if {abs($gain - $ideal) > 0.05} {
                lappend misses "$coarse/$fine: $gain dB against $ideal dB"
            }
        }
    }
    set misses
} -result {}

test model-clamp-1 {fine code 7 acts as 6} -body {
    lmap coarse {0 1} {
        Within [GainDb $coarse 7] [GainDb $coarse 6] 1e-4
    }
} -result {ok ok}

test model-pd-1 {power-down leaves no signal} -body {
    expr {[dict get [Figures $idealLog] pd_leak] < 1e-6}
} -result 1

# Two 29.84 MHz node-A poles give 19.21 MHz in cascade. The X poles at
# 1.6 GHz and the fixture take less than 0.2 % off.
test model-bandwidth-1 {the bandwidth is that of two equal poles} -body {
    set pole [expr {0.45e-3 / (2.0 * acos(-1.0) * 2.4e-12) / 1e6}]
    set expected [expr {$pole * sqrt(sqrt(2.0) - 1.0)}]
    set misses {}
    foreach coarse {0 1} {
        foreach fine {0 1 2 3 4 5 6} {
            set bandwidth [BandwidthMhz $coarse $fine]
            if {abs($bandwidth / $expected - 1.0) > 0.01} {
                lappend misses "$coarse/$fine: $bandwidth MHz against $expected MHz"
            }
        }
    }
    set misses
} -result {}

test model-im3-1 {no odd-order term gives no IM3} -body {
    expr {[Im3Dbc] < -100.0}
} -result 1

# ---------------------------------------------------------------------------
# Parameters that move a figure
# ---------------------------------------------------------------------------

test model-bandwidth-2 {doubling ca0 halves the bandwidth at word 0} -body {
    set single [BandwidthMhz 0 0]
    Simulate doubled {coarse_ca0 4.8e-12 fine_ca0 4.8e-12} \
        [join [list $save [ResponseLines 0 0]] \n]
    Within [expr {[BandwidthMhz 0 0] / $single}] 0.5 0.005
} -result ok

# X poles equal to the node-A poles make four poles at 29.84 MHz, so the
# cascade falls 3 dB at 29.84 sqrt(2^(1/4) - 1) MHz.
test model-bandwidth-3 {the X pole of each stage is in the cascade} -body {
    set pole [expr {0.45e-3 / (2.0 * acos(-1.0) * 2.4e-12) / 1e6}]
    set tau [expr {2.4e-12 / 0.45e-3}]
    Simulate xpoles [list coarse_tx0 $tau fine_tx0 $tau] \
        [join [list $save [ResponseLines 0 0]] \n]
    Within [BandwidthMhz 0 0] [expr {$pole * sqrt(2.0 ** 0.25 - 1.0)}] 0.05
} -result ok

# An input of 250 Ohm and 5 uH on each side, behind the source's 100 kOhm
# and 1 pF, changes the response at 20 MHz by the ratio of the two current
# dividers against the default 200 Ohm and 20 nH. The source resistors of
# the kit carry some capacitance of their own, hence the 1 % tolerance.
proc Divider {resistance inductance freq} {
    set w [expr {2.0 * acos(-1.0) * $freq}]
    set source [measure::Div test {100.01e3 0.0} [list 1.0 [expr {$w * 1e-12 * 100.01e3}]]]
    set total [list [expr {[lindex $source 0] + $resistance}] \
        [expr {[lindex $source 1] + $w * $inductance}]]
    measure::Magnitude [measure::Div test $source $total]
}

test model-input-1 {the loop branch sets the input impedance} -body {
    Simulate plain {} [join [list $save [ResponseLines 0 0]] \n]
    lassign [Response 0 0] freqs mags
    set index [lsearch -real -sorted -bisect $freqs 20e6]
    set freq [lindex $freqs $index]
    set before [lindex $mags $index]
    Simulate inductive {coarse_gl0 4e-3 coarse_tl0 20e-9} \
        [join [list $save [ResponseLines 0 0]] \n]
    lassign [Response 0 0] freqs mags
    set expected [expr {[Divider 250.0 5e-6 $freq] / [Divider 200.0 20e-9 $freq]}]
    Within [expr {[lindex $mags $index] / $before}] $expected 0.01
} -result ok

# The third-order term gives 3/4 k3 (i/iq)^2 of each tone, i being the
# differential input current of a stage: 0.25 uA into the coarse stage and
# 7 times that into the fine stage.
test model-im3-2 {an odd-order term gives its IM3} -body {
    Simulate cubic {coarse_k3 1 fine_k3 1} [join [list $save [Im3Lines]] \n]
    set tone [expr {0.25e-6 * 100.01e3 / (100.01e3 + 200.0)}]
    set sum [expr {0.75 * (($tone / 42.5e-6) ** 2 + (7.0 * $tone / 42.5e-6) ** 2)}]
    Within [Im3Dbc] [expr {20.0 * log10($sum)}] 0.5
} -result ok

# The switch charge leaves each output as qinj dx in total, with a peak of
# qinj dx/tau. The decoded bits switch within a few picoseconds of the
# 0.1 ns pin edge.
test model-change-1 {a word change injects its charge with tau} -body {
    set control [list $save [model::change_lines {0 0} {0 6} 1e-6] \
        "tran 1n 1.5u" \
        "let cm = (i(v.xload.vsensep) + i(v.xload.vsensen)) / 2" \
        "meas tran charge integ cm from=0.9u to=1.5u" \
        "meas tran peak max cm from=0.9u to=1.5u" \
        {echo "charge = $&charge"} {echo "peak = $&peak"}]
    set figures [Figures [Simulate change {fine_qinj 1e-12} [join $control \n]]]
    list [Within [dict get $figures charge] 0.75e-12 0.01e-12] \
        [Within [dict get $figures peak] [expr {0.75e-12 / 2e-9}] 5e-6]
} -result {ok ok}

# Coarse rises at 2 us and falls at 3 us. Fine starts at 3, so its bit 0
# stays high and bits 1 and 2 step about their levels at time zero.
test model-sequence-1 {a word sequence steps each pin from its first level} -body {
    set lines [split [model::sequence_lines {{0 3} {0 4} {1 4} {0 3}} {1e-6 2e-6 3e-6}] \n]
    list [lsearch -inline -all $lines "alter @vscoarse*"] \
        [lsearch -inline -all $lines "alter @vsfine0*"] \
        [lsearch -inline -all $lines "alter @vsfine2*"]
} -result {{{alter @vscoarse[pwl] = [ 0 0 1 0 ]} {alter @vscoarse[pwl] = [ 0 0 2e-06 0 2.0001e-06 $&supply 3e-06 $&supply 3.0001e-06 0 ]}} {{alter @vsfine0[pwl] = [ 0 0 1 0 ]} {alter @vsfine0[pwl] = [ 0 0 1e-06 0 1.0001e-06 -$&supply 3e-06 -$&supply 3.0001e-06 0 ]}} {{alter @vsfine2[pwl] = [ 0 0 1 0 ]} {alter @vsfine2[pwl] = [ 0 0 1e-06 0 1.0001e-06 $&supply 3e-06 $&supply 3.0001e-06 0 ]}}}

test model-sequence-2 {change times must rise} -body {
    model::sequence_lines {{0 0} {0 3} {1 3}} {2e-6 1e-6}
} -returnCodes error -result {model::sequence_lines: change time "1e-6" does not follow the one before it by more than the edge}

test model-sequence-3 {one change time a change} -body {
    model::sequence_lines {{0 0} {0 3}} {1e-6 2e-6}
} -returnCodes error -result {model::sequence_lines: 2 words need 1 change times, 2 given}

test model-sequence-4 {a word out of range is refused} -body {
    model::sequence_lines {{0 0} {2 3}} {1e-6}
} -returnCodes error -result {model::sequence_lines: no such word: coarse 2, fine 3, pd 0}

# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

test model-params-1 {a garbled parameter file fails the run} -body {
    set paramFile [model::write_params [file join $run garbled.inc] {}]
    set channel [open $paramFile r]
    set text [read $channel]
    close $channel
    set channel [open $paramFile w]
    puts -nonewline $channel [regsub {fine_w1\s+=\s+\S+} $text {fine_w1 = 2*(}]
    close $channel
    model::simulate $run garbled \
        [model::deck $paramFile "$save\nop" $header [file join $run osdi]]
} -returnCodes error -match glob -result {model::simulate: ngspice failed on garbled*}

test model-params-2 {an unknown parameter name is refused} -body {
    model::write_params [file join $run unknown.inc] {fine_w3 8}
} -returnCodes error -result {model::write_params: unknown parameter "fine_w3"}

test model-params-3 {a parameter value must be a number} -body {
    model::write_params [file join $run text.inc] {coarse_wc three}
} -returnCodes error -result {model::write_params: coarse_wc is not a finite number: "three"}

# The runs are kept for reading when a test failed.
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $run
} else {
    puts "model runs kept in $run"
}

cleanupTests
