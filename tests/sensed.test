# ---------------------------------------------------------------------------
# sensed.test   Sensed bench copies against the product netlists
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set root    [file dirname $testDir]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc ReadText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Element lines of one subcircuit, continuations joined, comments dropped,
# as a dict from instance name to its remaining fields
proc Subcircuit {text name} {
    set lines {}
    foreach line [split $text \n] {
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
    set ports {}
    set elements {}
    foreach line $lines {
        set fields [string tolower [regexp -all -inline {\S+} $line]]
        if {[lindex $fields 0] eq ".subckt"} {
            if {[lindex $fields 1] eq $name} {
                set inside 1
                set ports [lrange $fields 2 end]
            }
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            if {[dict exists $elements [lindex $fields 0]]} {
                error "$name holds [lindex $fields 0] twice"
            }
            dict set elements [lindex $fields 0] [lrange $fields 1 end]
        }
    }
    if {![llength $ports]} {
        error "no subcircuit $name"
    }
    dict create ports $ports elements $elements
}

# Differences between a product subcircuit and its sensed copy. Each sense
# source joins a lead net of the copy to the product net that it replaces,
# and is taken out before the comparison.
proc Differences {product copy leads renames} {
    set found {}
    if {[dict get $product ports] ne [dict get $copy ports]} {
        lappend found "ports differ"
    }
    set elements [dict get $copy elements]
    dict for {source nets} $leads {
        if {![dict exists $elements $source]} {
            lappend found "no sense source $source"
            continue
        }
        set fields [dict get $elements $source]
        if {[lrange $fields 0 1] ne $nets || [lrange $fields 2 end] ne "0"} {
            lappend found "sense source $source is {$fields}"
        }
        dict unset elements $source
    }

    set map {}
    dict for {source nets} $leads {
        lassign $nets plus minus
        if {[string match t* $plus]} {
            lappend map $plus $minus
        } else {
            lappend map $minus $plus
        }
    }
    set map [concat $map $renames]
    dict for {name fields} [dict get $product elements] {
        if {![dict exists $elements $name]} {
            lappend found "$name is missing"
            continue
        }
        set restored [lmap field [dict get $elements $name] {
            expr {[dict exists $map $field] ? [dict get $map $field] : $field}
        }]
        if {$restored ne $fields} {
            lappend found "$name differs"
        }
        dict unset elements $name
    }
    foreach name [dict keys $elements] {
        lappend found "$name is extra"
    }
    return $found
}

set fineLeads {
    vtpp2 {tpp2 outn}   vtpp3 {tpp3 fbp}
    vtnp2 {outn tnp2}   vtnp3 {fbp tnp3}
    vtpn2 {tpn2 outp}   vtpn3 {tpn3 fbn}
    vtnn2 {outp tnn2}   vtnn3 {fbn tnn3}
}

set sensedText [ReadText [file join $root benches sensed.sp]]

# ---------------------------------------------------------------------------
# Copies follow the product
# ---------------------------------------------------------------------------

test sensed-fine-1 {fine_stage_sensed is fine_stage with sensed leads} -body {
    Differences \
        [Subcircuit [ReadText [file join $root spice fine_stage.sp]] fine_stage] \
        [Subcircuit $sensedText fine_stage_sensed] $fineLeads {}
} -result {}

test sensed-top-1 {ascrel_sensed is ascrel with the sensed fine stage} -body {
    Differences \
        [Subcircuit [ReadText [file join $root spice ascrel.sp]] ascrel] \
        [Subcircuit $sensedText ascrel_sensed] {} \
        {fine_stage_sensed fine_stage}
} -result {}

# ---------------------------------------------------------------------------
# The comparison itself
# ---------------------------------------------------------------------------

set product {
.subckt cell a b
x1 a n1 res
x2 n1 b res
.ends
}
set copy {
.subckt cell_sensed a b
x1 a t1 res
vt1 t1 n1 0
x2 n1 b res
.ends
}

test sensed-compare-1 {a faithful copy gives no difference} -body {
    Differences [Subcircuit $product cell] [Subcircuit $copy cell_sensed] \
        {vt1 {t1 n1}} {}
} -result {}

test sensed-compare-2 {a changed device is found} -body {
    Differences [Subcircuit $product cell] \
        [Subcircuit [string map {"x2 n1 b res" "x2 n1 b cap"} $copy] cell_sensed] \
        {vt1 {t1 n1}} {}
} -result {{x2 differs}}

test sensed-compare-3 {a missing and an extra device are found} -body {
    Differences [Subcircuit $product cell] \
        [Subcircuit [string map {"x2 n1" "x3 n1"} $copy] cell_sensed] \
        {vt1 {t1 n1}} {}
} -result {{x2 is missing} {x3 is extra}}

test sensed-compare-4 {a sense source on the wrong net is found} -body {
    Differences [Subcircuit $product cell] \
        [Subcircuit [string map {"vt1 t1 n1 0" "vt1 t1 b 0"} $copy] cell_sensed] \
        {vt1 {t1 n1}} {}
} -result {{sense source vt1 is {t1 b 0}}}

test sensed-compare-5 {a missing subcircuit fails} -body {
    Subcircuit $copy nocell
} -returnCodes error -result {no subcircuit nocell}

cleanupTests
