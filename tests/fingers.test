# ---------------------------------------------------------------------------
# fingers.test   Known-answer tests of the finger merge
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
source [file join [file dirname $testDir] tcl fingers.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc Netlist {args} {
    join [list ".subckt cell a b c vdd" {*}$args ".ends cell"] \n
}

# Device lines of a merged netlist
proc Devices {text} {
    set devices {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            lappend devices $line
        }
    }
    return $devices
}

# Parameter of one device line, as a number
proc Parameter {line key} {
    regexp "\\m$key=(\\S+)" $line -> text
    fingers::value $text
}

proc Close {value expected} {
    if {abs($value - $expected) <= 1e-9 * abs($expected)} {
        return ok
    }
    return "got $value, expected $expected"
}

set finger {sg13_hv_pmos ad=1.36p pd=8.68u as=2.0p ps=9.0u w=4u l=0.4u pre_layout=0}

# ---------------------------------------------------------------------------
# value
# ---------------------------------------------------------------------------

test value-1.1 {scale suffixes} -body {
    list [Close [fingers::value 1.36p] 1.36e-12] [Close [fingers::value 0.39336m] 3.9336e-4] \
        [Close [fingers::value 4u] 4e-6] [Close [fingers::value 2meg] 2e6] \
        [Close [fingers::value 1e-5] 1e-5]
} -result {ok ok ok ok ok}

test value-2.1 {garbled number} -body {
    fingers::value 1.3x
} -returnCodes error -match glob -result {*not a number*}

test value-2.2 {empty number} -body {
    fingers::value {}
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# merge
# ---------------------------------------------------------------------------

test merge-1.1 {two parallel fingers become one} -body {
    lassign [fingers::merge [Netlist "X0 a b c vdd $finger" "X1 a b c vdd $finger"]] \
        text before after
    set line [lindex [Devices $text] 0]
    list $before $after [Close [Parameter $line w] 8e-6] [Close [Parameter $line ng] 2] \
        [Close [Parameter $line ad] 2.72e-12] [Close [Parameter $line as] 4e-12] \
        [Close [Parameter $line pd] 17.36e-6] [Close [Parameter $line ps] 18e-6] \
        [Close [Parameter $line l] 0.4e-6]
} -result {2 1 ok ok ok ok ok ok ok}

test merge-1.2 {a finger with drain and source swapped adds to the other side} -body {
    lassign [fingers::merge [Netlist "X0 a b c vdd $finger" "X1 c b a vdd $finger"]] \
        text before after
    set line [lindex [Devices $text] 0]
    list $after [lrange [split $line] 1 4] [Close [Parameter $line ad] 3.36e-12] \
        [Close [Parameter $line as] 3.36e-12] [Close [Parameter $line pd] 17.68e-6]
} -result {1 {a b c vdd} ok ok ok}

test merge-1.3 {other gate, length, width or bulk stays apart} -body {
    set other(gate)   "X1 a vdd c vdd $finger"
    set other(length) "X1 a b c vdd [string map {l=0.4u l=0.8u} $finger]"
    set other(width)  "X1 a b c vdd [string map {w=4u w=2u} $finger]"
    set other(bulk)   "X1 a b c b $finger"
    set counts {}
    foreach kind {gate length width bulk} {
        lappend counts [lindex [fingers::merge [Netlist "X0 a b c vdd $finger" $other($kind)]] 2]
    }
    set counts
} -result {2 2 2 2}

test merge-1.4 {finger counts add} -body {
    lassign [fingers::merge [Netlist "X0 a b c vdd $finger ng=2" "X1 a b c vdd $finger"]] text
    Close [Parameter [lindex [Devices $text] 0] ng] 3
} -result ok

test merge-1.5 {capacitors and the subcircuit lines pass unchanged} -body {
    lassign [fingers::merge [Netlist "X0 a b c vdd $finger" "C0 a b 0.8f" "X1 a b c vdd $finger"]] text
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines end]
} -result {{.subckt cell a b c vdd} {C0 a b 0.8f} {.ends cell}}

test merge-1.6 {continuation lines are joined} -body {
    lassign [fingers::merge [Netlist "X0 a b c vdd sg13_hv_pmos ad=1p pd=1u" \
        "+ as=1p ps=1u w=4u l=0.4u" "X1 a b c vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=4u l=0.4u"]] \
        text before after
    list $before $after [Close [Parameter [lindex [Devices $text] 0] w] 8e-6]
} -result {2 1 ok}

test merge-1.9 {a parameter that differs keeps fingers apart} -body {
    lindex [fingers::merge [Netlist "X0 a b c vdd $finger" \
        "X1 a b c vdd [string map {pre_layout=0 pre_layout=1} $finger]"]] 2
} -result 2

test merge-1.7 {no merge across two subcircuits} -body {
    set text "[Netlist "X0 a b c vdd $finger"]\n[Netlist "X0 a b c vdd $finger"]"
    lrange [fingers::merge $text] 1 2
} -result {2 2}

test merge-1.8 {other devices are left alone} -body {
    lassign [fingers::merge [Netlist "X0 a b c vdd $finger" "X1 a b c rppd w=0.5u l=10u" \
        "X2 a b c rppd w=0.5u l=10u"]] text before after
    list $before $after [llength [Devices $text]]
} -result {1 1 3}

test merge-2.1 {device without a width} -body {
    fingers::merge [Netlist "X0 a b c vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u l=0.4u"]
} -returnCodes error -match glob -result {*X0: no w*}

test merge-2.2 {garbled parameter} -body {
    fingers::merge [Netlist "X0 a b c vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=4q l=0.4u"]
} -returnCodes error -match glob -result {*not a number*}

test merge-2.3 {parameter that is not name=value} -body {
    fingers::merge [Netlist "X0 a b c vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=4u l=0.4u 7"]
} -returnCodes error -match glob -result {*not name=value*}

test merge-2.4 {no device at all} -body {
    fingers::merge [Netlist "C0 a b 1f"]
} -returnCodes error -match glob -result {*no device*}

test merge-2.5 {continuation first} -body {
    fingers::merge "+ w=4u"
} -returnCodes error -match glob -result {*continuation before any line*}

cleanupTests
