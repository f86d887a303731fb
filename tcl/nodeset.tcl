# ---------------------------------------------------------------------------
# nodeset.tcl   Operating-point start lines from reference solutions
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide nodeset 1.0

namespace eval nodeset {
    # Nodes that the word and trim pins set through logic, and the kit's own
    # inner nodes of cap_cmim and rppd, get no start.
    variable skipped {
        {^xdec\.(?!(pd_[nt]|fine0_s)$)}
        {^(c|cb|f[0-2]|f[0-2]b)$}
        {^xbias\.(nt[0-3]|qa[4-7])$}
        {\.(1|dt)$}
    }

    # Groups of the file, in order: pattern, title and the reason for the start
    variable groups {
        {^(pdi|pdbi|hold|holdb|xdec\.pd_[nt]|xbias\.(tm|tmb|done|dg))$}
        "Power-down and hold lines"
        "The active levels. Left to Newton, the power-down buffers and the
hold timer's inverter chain started between their rails, and Newton
failed at trim 0 at tt and at every code at ss_hot. A bench that starts
in power-down leaves this file out."

        {^xdec\.fine0_s$}
        "FINE0 gate"
        "The series node of the clamped FINE0 gate sits at VSS at every code
from 0 to 5. Left to Newton, every word with FINE0 high fell back to
gmin stepping at tt. The clamp itself gets no start, because it is low
at code 6, and a start there made code 6 fall back."

        {^[a-z0-9_]+$}
        "Bias lines and stage ports"
        "Every mirror of the macro hangs on these lines. They start at their
ss_cold level, so that each mirror begins in strong inversion."

        {^xbias\.}
        "Bias generator"
        "The replica node ar and the N ladder taps set the class-AB current
through the servo. Started at typical values they left the replica and
the N CSC diodes in weak inversion at ss_cold, and Newton diverged."

        {^x(coarse|fine)\.[a-z0-9_]+$}
        "Nodes A and B of each half"
        "A and B set the currents of the class-AB pairs, which the follower
loop and the cmfb both hold."

        {^x(coarse|fine)\.xfol[pn]\.}
        "Input branches and level shifters"
        "The cascode source and the shifter resistor node carry the input
branch current and the shifter current."

        {^x(coarse|fine)\.xt[pn][pn]\.}
        "Division networks"
        "Every level of the stacks. Without these starts Newton did not
converge from any start of the other nodes, since a level that begins
cut off passes no current to the levels below it."

        {^x(coarse|fine)\.xcm\.}
        "Common-mode feedback"
        "The sense-pair tails and drains. Started at typical values they
began in weak inversion at ss_cold, and Newton diverged."

        {^x(coarse|fine)\.xcap[pn]\.}
        "Compensation-array plates"
        "An unselected plate has no DC path but the leakage of its open
switch. It starts at the level of the reference word's solution."
    }
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# Node voltages of ngspice's `print all`: a dict of name to value. Device
# inner nodes and branch currents are left out; any other line that is not
# "name = number" fails.
proc nodeset::read_print {path} {
    if {![file readable $path]} {
        error "nodeset: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "nodeset: unparsed line in $path: $line"
        }
        if {[string match *#* $name] || [string match n.* $name]} {
            continue
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "nodeset: no node voltages in $path"
    }
    return $values
}

# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

# Group index of a node below the macro, -1 when it gets no start. A node
# that no group names is an error, so a new node needs a reason.
proc nodeset::group_of {name} {
    variable skipped
    variable groups
    foreach pattern $skipped {
        if {[regexp $pattern $name]} {
            return -1
        }
    }
    set index 0
    foreach {pattern title reason} $groups {
        if {[regexp $pattern $name]} {
            return $index
        }
        incr index
    }
    error "nodeset: node $name is in no group"
}

# Lines of the nodes below xdut from solutions at supplies low_vdd and
# high_vdd: a list of {group name offset slope}, v = offset + slope vdd.
proc nodeset::fit {low high low_vdd high_vdd} {
    if {$high_vdd == $low_vdd} {
        error "nodeset: the two supplies are equal"
    }
    set lines {}
    foreach name [lsort [dict keys $low]] {
        if {![string match xdut.* $name]} {
            continue
        }
        if {![dict exists $high $name]} {
            error "nodeset: $name is missing from the second solution"
        }
        set local [string range $name 5 end]
        set group [group_of $local]
        if {$group < 0} {
            continue
        }
        set v_low  [dict get $low $name]
        set v_high [dict get $high $name]
        set slope  [expr {($v_high - $v_low) / ($high_vdd - $low_vdd)}]
        set offset [expr {$v_low - $slope * $low_vdd}]
        lappend lines [list $group $local $offset $slope]
    }
    if {[llength $lines] == 0} {
        error "nodeset: no node below xdut"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

# Files that the nodesets are made from: every netlist and the layout
# script, whose labels name the drawn networks' inner nodes
proc nodeset::sources {root} {
    set names {}
    foreach file [lsort [glob -directory [file join $root spice] *.sp]] {
        lappend names [file join spice [file tail $file]]
    }
    lappend names [file join layout transconductor.tcl]
    return $names
}

# cksum of the named files below root, one "sum size name" a file
proc nodeset::stamp {root names} {
    set stamp {}
    foreach name $names {
        lassign [exec cksum [file join $root $name]] sum size
        lappend stamp [list $sum $size $name]
    }
    return $stamp
}

# Stamp lines of a nodeset file, as stamp returns them
proc nodeset::read_stamp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set stamp {}
    foreach line [split $text \n] {
        if {[regexp {^\*\s+(\d+)\s+(\d+)\s+(\S+)$} $line -> sum size name]} {
            lappend stamp [list $sum $size $name]
        }
    }
    return $stamp
}

proc nodeset::Rule {text} {
    set rule "* [string repeat - 75]"
    return "$rule\n* $text\n$rule\n"
}

# Text of a nodeset file; prefix goes before every node name, and nodes
# matching omit are left out
proc nodeset::file_text {name prefix lines stamp {omit {}}} {
    variable groups
    set text [Rule "$name   Operating-point start of the macro benches"]
    append text "* Generated by benches/nodesets.tcl (make nodesets) from the macro solved\n"
    append text "* at ss_cold, word (0, 0) and trim 8, at 3.0 and 3.6 V.\n"
    append text "* Do not edit. Each value is a line of the supply. These are starting\n"
    append text "* points only: Newton converges from them to the circuit's own solution,\n"
    append text "* and where it does not, ngspice falls back to gmin stepping.\n"
    append text "* Files it was made from (cksum, size, file):\n"
    foreach entry $stamp {
        append text [format "*   %-10s %6s  %s\n" {*}$entry]
    }
    set index 0
    foreach {pattern title reason} $groups {
        set members [lsearch -all -inline -index 0 -integer $lines $index]
        incr index
        if {[llength $members] == 0} {
            continue
        }
        append text \n [Rule $title]
        foreach row [split $reason \n] {
            append text "* $row\n"
        }
        foreach member $members {
            lassign $member group local offset slope
            if {$omit ne "" && [regexp $omit $local]} {
                continue
            }
            # round to 0.1 mV so that no zero prints with a sign
            set offset [expr {round($offset * 1e4) / 1e4 + 0.0}]
            set slope  [expr {round($slope * 1e4) / 1e4 + 0.0}]
            append text [format ".nodeset v(%-26s = {%8.4f + %7.4f*vdd}\n" \
                "$prefix$local)" $offset $slope]
        }
    }
    return $text
}

# Copies the nodeset file source to target without the lines of the named
# nodes
proc nodeset::drop_nodes {source target nodes} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^\.nodeset v\(([^)]+)\)} $line -> node]
                && [string tolower $node] in [lmap name $nodes {string tolower $name}]} {
            continue
        }
        lappend kept $line
    }
    set channel [open $target w]
    puts -nonewline $channel [join $kept \n]
    close $channel
}

# ---------------------------------------------------------------------------
# Convergence
# ---------------------------------------------------------------------------

# 1 when the ngspice log of one operating point shows direct Newton
# converging, 0 when it fell back to gmin, source or transient stepping or
# failed. A log that shows no analysis is an error.
proc nodeset::newton_converged {log} {
    if {![regexp -line {^Doing analysis at TEMP} $log]} {
        error "nodeset: the log shows no analysis"
    }
    foreach pattern {
        {gmin stepping} {source stepping} {Transient op} {[Ff]ailed}
        {[Ee]rror} {[Tt]imestep too small} {aborted}
    } {
        if {[regexp $pattern $log]} {
            return 0
        }
    }
    if {![regexp -line {^operating_point = 1} $log]} {
        error "nodeset: the log has no operating_point line"
    }
    return 1
}
