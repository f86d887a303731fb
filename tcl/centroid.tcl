# ---------------------------------------------------------------------------
# centroid.tcl   Common-centroid check of drawn steering pairs
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide centroid 1.0

namespace eval centroid {
    namespace export read_fingers check_pair

    # Lambda of each kit in um
    variable lambda {ihp-sg13g2 0.01}

    # Largest distance between the centroids of two halves, um
    variable tolerance 0.001
}

proc centroid::Fail {caller message} {
    return -code error -errorcode [list CENTROID $caller] \
        "centroid::$caller: $message"
}

# ---------------------------------------------------------------------------
# Finger positions from a .mag file
# ---------------------------------------------------------------------------
# Returns a dict from instance name to {cell x y}, where x and y are the
# centre of the instance's bounding box in the parent, in um. Each instance
# of a device cell is one finger.

proc centroid::read_fingers {path} {
    variable lambda
    if {![file isfile $path] || ![file readable $path]} {
        Fail read_fingers "no readable file \"$path\""
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    if {[string trim [lindex $lines 0]] ne "magic"} {
        Fail read_fingers "$path is not a Magic layout"
    }
    set tech ""
    set scale {1 1}
    set fingers {}
    set use {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$use ne "" && $key ni {timestamp transform box array}} {
            Use $path $use
            set use {}
        }
        switch -- $key {
            tech {
                set tech [lindex $words 1]
            }
            magscale {
                set scale [lrange $words 1 end]
                if {[llength $scale] != 2 || ![string is integer -strict [lindex $scale 0]]
                        || ![string is integer -strict [lindex $scale 1]]
                        || [lindex $scale 0] <= 0 || [lindex $scale 1] <= 0} {
                    Fail read_fingers "$path line $number: bad magscale \"$line\""
                }
            }
            use {
                if {[llength $words] != 3} {
                    Fail read_fingers "$path line $number: bad use \"$line\""
                }
                set use [dict create cell [lindex $words 1] name [lindex $words 2] \
                    line $number]
            }
            transform - box {
                if {$use eq ""} continue
                set values [lrange $words 1 end]
                set wanted [expr {$key eq "transform" ? 6 : 4}]
                if {[llength $values] != $wanted
                        || [llength [lsearch -all -not -regexp $values {^-?[0-9]+$}]]} {
                    Fail read_fingers "$path line $number: bad $key \"$line\""
                }
                dict set use $key $values
            }
            array {
                if {$use ne ""} {
                    Fail read_fingers "$path line $number: arrays are not read"
                }
            }
        }
        if {$key eq "use" && [dict exists $fingers [dict get $use name]]} {
            Fail read_fingers "$path line $number: instance\
                [dict get $use name] appears twice"
        }
        if {$use ne "" && [dict exists $use transform] && [dict exists $use box]} {
            dict set fingers [dict get $use name] [Centre $use]
            set use {}
        }
    }
    if {$use ne ""} {
        Use $path $use
    }
    if {![dict exists $lambda $tech]} {
        Fail read_fingers "$path: unknown technology \"$tech\""
    }
    set unit [expr {[dict get $lambda $tech] * [lindex $scale 0] / double([lindex $scale 1])}]
    dict map {name finger} $fingers {
        lassign $finger cell x y
        list $cell [expr {$x * $unit}] [expr {$y * $unit}]
    }
}

# A use that ended without both its transform and its box
proc centroid::Use {path use} {
    Fail read_fingers "$path line [dict get $use line]: instance\
        [dict get $use name] has no transform or box"
}

proc centroid::Centre {use} {
    lassign [dict get $use transform] a b c d e f
    lassign [dict get $use box] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    list [dict get $use cell] [expr {$a * $x + $b * $y + $c}] \
        [expr {$d * $x + $e * $y + $f}]
}

# ---------------------------------------------------------------------------
# One steering pair
# ---------------------------------------------------------------------------
# The halves of pair BASE are the instances BASEa_N and BASEb_N. Both need
# the same count of fingers, at least two, all of one cell, and centroids
# within the tolerance in x and in y. Returns the count and both centroids.

proc centroid::check_pair {fingers base} {
    variable tolerance
    if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $base]} {
        Fail check_pair "bad pair name \"$base\""
    }
    set cells {}
    set result {}
    foreach half {a b} {
        set xs {}
        set ys {}
        dict for {name finger} $fingers {
            if {![regexp "^${base}${half}_\[0-9\]+\$" $name]} continue
            lassign $finger cell x y
            lappend xs $x
            lappend ys $y
            if {$cell ni $cells} {lappend cells $cell}
        }
        set count [llength $xs]
        if {$count < 2} {
            Fail check_pair "${base}${half} has $count fingers, fewer than two"
        }
        dict set result count$half $count
        dict set result centroid$half [list \
            [expr {[tcl::mathop::+ {*}$xs] / $count}] \
            [expr {[tcl::mathop::+ {*}$ys] / $count}]]
    }
    if {[dict get $result counta] != [dict get $result countb]} {
        Fail check_pair "${base}a has [dict get $result counta] fingers and\
            ${base}b has [dict get $result countb]"
    }
    if {[llength $cells] > 1} {
        Fail check_pair "${base}a and ${base}b are drawn from different cells:\
            [join $cells {, }]"
    }
    lassign [dict get $result centroida] xa ya
    lassign [dict get $result centroidb] xb yb
    set dx [expr {$xb - $xa}]
    set dy [expr {$yb - $ya}]
    if {abs($dx) > $tolerance || abs($dy) > $tolerance} {
        Fail check_pair [format "%s and %s centroids differ by %.3f um in x and\
            %.3f um in y" ${base}a ${base}b $dx $dy]
    }
    dict set result offset [list $dx $dy]
    return $result
}

# ---------------------------------------------------------------------------
# Command line: tclsh centroid.tcl FILE.mag PAIR ...
# ---------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh centroid.tcl FILE.mag PAIR ..."
        exit 2
    }
    set pairs [lassign $argv path]
    if {[catch {centroid::read_fingers $path} fingers]} {
        puts "centroid check failed: $fingers"
        exit 1
    }
    set failed 0
    foreach pair $pairs {
        if {[catch {centroid::check_pair $fingers $pair} result]} {
            puts "centroid check failed: [file tail $path]: $result"
            set failed 1
            continue
        }
        lassign [dict get $result centroida] x y
        puts [format "%s: %s, %d fingers a side, centroid (%.3f, %.3f) um" \
            [file tail $path] $pair [dict get $result counta] $x $y]
    }
    exit $failed
}
