# ---------------------------------------------------------------------------
# fingers.tcl   Parallel fingers of an extracted netlist merged
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide fingers 1.0

namespace eval fingers {
    variable models {sg13_hv_nmos sg13_hv_pmos}
    variable sums   {ad as pd ps}
}

proc fingers::Fail {message} {
    return -code error "fingers: $message"
}

# ---------------------------------------------------------------------------
# Numbers with SPICE scale suffixes
# ---------------------------------------------------------------------------

proc fingers::value {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} \
            $text -> mantissa suffix]} {
        Fail "not a number: \"$text\""
    }
    set scale [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} \
        [string tolower $suffix]]
    expr {double($mantissa) * $scale}
}

# ---------------------------------------------------------------------------
# Netlist lines
# ---------------------------------------------------------------------------

# Lines with their continuations joined
proc fingers::Lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $lines]} {
                Fail "continuation before any line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# A MOS line as a dict of name, d, g, s, b, model and its parameters
proc fingers::Device {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6} {
        Fail "short device line: \"$line\""
    }
    lassign $fields name d g s b model
    set parameters [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $field -> key text]} {
            Fail "$name: parameter \"$field\" is not name=value"
        }
        dict set parameters [string tolower $key] $text
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} {
            Fail "$name: no $key"
        }
    }
    dict create name $name d $d g $g s $s b $b model $model parameters $parameters
}

# Fingers merge when they share model, gate, bulk, the drain and source
# pair in either order, and every parameter but the junction sums.
proc fingers::Key {device} {
    variable sums
    set ends [lsort [list [dict get $device d] [dict get $device s]]]
    set fixed {}
    dict for {key text} [dict get $device parameters] {
        if {$key ni $sums && $key ne "ng"} {
            lappend fixed $key [value $text]
        }
    }
    list [dict get $device model] [dict get $device g] [dict get $device b] $ends [lsort -stride 2 $fixed]
}

# ---------------------------------------------------------------------------
# Merge
# ---------------------------------------------------------------------------

# Returns the netlist text with every group of parallel fingers as one
# device of the summed width, finger count and junction areas, and the
# device counts before and after.
proc fingers::merge {text} {
    variable models
    set out    {}
    set before 0
    set groups [dict create]
    set order  {}
    foreach line [Lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $fields 0]] && [lindex $fields 5] in $models} {
            set device [Device $line]
            incr before
            set key [Key $device]
            if {![dict exists $groups $key]} {
                lappend order $key
                lappend out [list merged $key]
                dict set groups $key [list $device]
            } else {
                dict lappend groups $key $device
            }
            continue
        }
        if {[regexp -nocase {^\.ends} [string trim $line]] && [llength $order]} {
            # groups never span two subcircuits
            set out [Emit $out $groups]
            set groups [dict create]
            set order {}
        }
        lappend out [list line $line]
    }
    if {$before == 0} {
        Fail "no device of [join $models { or }] found"
    }
    set out [Emit $out $groups]
    set after 0
    set lines {}
    foreach entry $out {
        lappend lines [lindex $entry 1]
        if {[string match X* [lindex $entry 1]] && [lindex [regexp -all -inline {\S+} [lindex $entry 1]] 5] in $models} {
            incr after
        }
    }
    list [join $lines \n] $before $after
}

proc fingers::Emit {out groups} {
    set result {}
    foreach entry $out {
        if {[lindex $entry 0] ne "merged"} {
            lappend result $entry
            continue
        }
        lappend result [list line [Line [dict get $groups [lindex $entry 1]]]]
    }
    return $result
}

# One device line for a group; the first finger sets drain and source.
proc fingers::Line {devices} {
    variable sums
    set first [lindex $devices 0]
    set drain [dict get $first d]
    foreach key $sums {
        set total($key) 0.0
    }
    set width   0.0
    set fingers 0
    foreach device $devices {
        set parameters [dict get $device parameters]
        set swap [expr {[dict get $device d] ne $drain}]
        foreach key $sums {
            set into $key
            if {$swap} {
                set into [dict get {ad as as ad pd ps ps pd} $key]
            }
            set total($into) [expr {$total($into) + [value [dict get $parameters $key]]}]
        }
        set count 1
        if {[dict exists $parameters ng]} {
            set count [value [dict get $parameters ng]]
        }
        set width [expr {$width + [value [dict get $parameters w]]}]
        incr fingers [expr {int(round($count))}]
    }

    set parameters [dict get $first parameters]
    dict set parameters w  [format %.6g $width]
    dict set parameters ng $fingers
    foreach key $sums {
        dict set parameters $key [format %.6g $total($key)]
    }
    set words [list [dict get $first name] [dict get $first d] [dict get $first g] \
        [dict get $first s] [dict get $first b] [dict get $first model]]
    dict for {key text} $parameters {
        lappend words $key=$text
    }
    join $words
}

# ---------------------------------------------------------------------------
# Command line: tclsh fingers.tcl IN OUT
# ---------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/fingers.tcl IN OUT"
        exit 2
    }
    lassign $argv source target
    if {[catch {
        set channel [open $source r]
        set text [read $channel]
        close $channel
        lassign [fingers::merge $text] merged before after
        set channel [open $target w]
        puts -nonewline $channel $merged\n
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "[file tail $target]: $before fingers merged into $after devices"
}
