# ---------------------------------------------------------------------------
# nodeset.test   Known-answer tests of the nodeset fit and log check
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
source [file join [file dirname $testDir] tcl nodeset.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc PrintFile {name text} {
    makeFile $text $name
}

# Log of one operating point, with the lines that each outcome prints
proc Log {outcome} {
    set head "Circuit: ascrel operating point\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nUsing SPARSE 1.3 as Direct Linear Solver\n"
    switch -- $outcome {
        newton    { return "${head}No. of Data Rows : 1\noperating_point = 1\n" }
        gmin      { return "${head}Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 1\noperating_point = 1\n" }
        source    { return "${head}Note: Starting source stepping\nNo. of Data Rows : 1\noperating_point = 1\n" }
        transient { return "Note: Transient op started\nNote: Transient op finished successfully\n${head}No. of Data Rows : 1\noperating_point = 1\n" }
        failed    { return "Note: Transient op started\nError: Transient op failed, timestep too small\n${head}op simulation(s) aborted\n" }
        noline    { return "${head}No. of Data Rows : 1\n" }
        empty     { return "" }
    }
}

# ---------------------------------------------------------------------------
# Reading ngspice's print all
# ---------------------------------------------------------------------------

test read_print-1.1 {node voltages are read, inner nodes and branches left out} -body {
    set path [PrintFile print1.txt "xdut.vcg = 2.4000000000e+00\nn.xdut.xbias.xaf.nsg13_hv_nmos#bi = 4.2e-11\nvdd#branch = -6.5e-04\nxdut.ar = 2.2500000000e+00\n"]
    set values [nodeset::read_print $path]
    list [dict size $values] [dict get $values xdut.vcg] [dict get $values xdut.ar]
} -result {2 2.4000000000e+00 2.2500000000e+00}

test read_print-1.2 {a garbled line fails} -body {
    set path [PrintFile print2.txt "xdut.vcg = 2.4\nxdut.ar = two volts\n"]
    nodeset::read_print $path
} -returnCodes error -match glob -result {*unparsed line*}

test read_print-1.3 {a missing file fails} -body {
    nodeset::read_print [file join [temporaryDirectory] nofile.txt]
} -returnCodes error -match glob -result {*no file*}

test read_print-1.4 {a file with no node voltage fails} -body {
    nodeset::read_print [PrintFile print4.txt "vdd#branch = -6.5e-04\n"]
} -returnCodes error -match glob -result {*no node voltages*}

# ---------------------------------------------------------------------------
# Fit against the supply
# ---------------------------------------------------------------------------

# vcg is VDD/2 plus 0.95 V, the tail is fixed at 0.4 V and the replica
# sits 0.8 V below VDD. The known lines are recovered from 3.0 and 3.6 V.
test fit-2.1 {offset and slope of each node} -body {
    set low  [dict create xdut.vcg 2.45 xdut.xfine.xcm.t1 0.4 xdut.ar 2.2 vdd 3.0]
    set high [dict create xdut.vcg 2.75 xdut.xfine.xcm.t1 0.4 xdut.ar 2.8 vdd 3.6]
    set result {}
    foreach line [nodeset::fit $low $high 3.0 3.6] {
        lassign $line group name offset slope
        lappend result $name [format %.3f $offset] [format %.3f $slope]
    }
    set result
} -result {ar -0.800 1.000 vcg 0.950 0.500 xfine.xcm.t1 0.400 0.000}

test fit-2.2 {the supplies in the other order give the same lines} -body {
    set low  [dict create xdut.vcg 2.45 xdut.ar 2.2]
    set high [dict create xdut.vcg 2.75 xdut.ar 2.8]
    expr {[nodeset::fit $low $high 3.0 3.6] eq [nodeset::fit $high $low 3.6 3.0]}
} -result 1

test fit-2.3 {word lines, trim switches and kit inner nodes get no start} -body {
    set low  [dict create xdut.c 3.0 xdut.f1b 0.0 xdut.xbias.nt2 0.1 \
        xdut.xdec.clamp_n 3.0 xdut.xbias.xccg.1 2.4 xdut.xfine.xcm.xrz.dt 0.0 \
        xdut.xdec.pd_n 3.0 xdut.xdec.clamp_s 0.05 xdut.xdec.fine0_s 0.0 xdut.vbn 0.9]
    set names {}
    foreach line [nodeset::fit $low $low 3.0 3.6] {
        lappend names [lindex $line 1]
    }
    set names
} -result {vbn xdec.fine0_s xdec.pd_n}

test fit-2.4 {a node in no group fails} -body {
    nodeset::fit [dict create xdut.xnew.node 1.0] [dict create xdut.xnew.node 1.0] 3.0 3.6
} -returnCodes error -match glob -result {*in no group*}

test fit-2.5 {a node missing from the second solution fails} -body {
    nodeset::fit [dict create xdut.vbn 0.9 xdut.vcg 2.4] [dict create xdut.vbn 0.9] 3.0 3.6
} -returnCodes error -match glob -result {*missing from the second*}

test fit-2.6 {equal supplies fail} -body {
    nodeset::fit [dict create xdut.vbn 0.9] [dict create xdut.vbn 0.9] 3.3 3.3
} -returnCodes error -match glob -result {*equal*}

# ---------------------------------------------------------------------------
# File text
# ---------------------------------------------------------------------------

test file_text-3.1 {the value is an expression of vdd, under its group} -body {
    set lines [list [list 1 vbn 0.8 0.0] [list 6 xfine.xtpp.s2 -0.35 1.0]]
    set text [nodeset::file_text test.sp xdut. $lines {}]
    list [regexp -line {^\.nodeset v\(xdut\.vbn\)\s+= \{\s+0\.8000 \+\s+0\.0000\*vdd\}$} $text] \
        [regexp -line {^\.nodeset v\(xdut\.xfine\.xtpp\.s2\)\s+= \{\s+-0\.3500 \+\s+1\.0000\*vdd\}$} $text] \
        [expr {[string first "Division networks" $text] < [string first xtpp.s2 $text]}]
} -result {1 1 1}

test file_text-3.2 {omitted nodes are left out} -body {
    set lines [list [list 1 cmoc 2.1 0.0] [list 1 vbn 0.8 0.0]]
    set text [nodeset::file_text test.sp {} $lines {} {^cmoc$}]
    list [string match *cmoc* $text] [string match *v(vbn)* $text]
} -result {0 1}

# ---------------------------------------------------------------------------
# Dropping nodes that a netlist no longer has
# ---------------------------------------------------------------------------

test drop_nodes-6.1 {the named nodes go, comments and other nodes stay} -body {
    set source [makeFile "* start\n.nodeset v(xdut.vbn)   = {  0.8000 +  0.0000*vdd}\n.nodeset v(xdut.xfine.xfolp.n1) = {  0.6 +  0.0*vdd}\n.nodeset v(xdut.vcg)   = {  0.9 +  0.5*vdd}" drop_in.sp]
    set target [file join [temporaryDirectory] drop_out.sp]
    nodeset::drop_nodes $source $target {XDUT.XFINE.XFOLP.N1}
    set channel [open $target r]
    set text [read $channel]
    close $channel
    list [string match {*xfolp.n1*} $text] [string match {*v(xdut.vbn)*} $text] \
        [string match {*v(xdut.vcg)*} $text] [string match {\* start*} $text]
} -cleanup {
    file delete -force $target
} -result {0 1 1 1}

test drop_nodes-6.2 {a missing source fails} -body {
    nodeset::drop_nodes [file join [temporaryDirectory] nofile.sp] \
        [file join [temporaryDirectory] drop_out2.sp] {xdut.vbn}
} -returnCodes error -match glob -result {*no such file*}

# ---------------------------------------------------------------------------
# Newton check of one operating point
# ---------------------------------------------------------------------------

test newton-4.1 {direct Newton converged} -body {
    nodeset::newton_converged [Log newton]
} -result 1

test newton-4.2 {gmin stepping, source stepping, transient and failure count} -body {
    list [nodeset::newton_converged [Log gmin]] [nodeset::newton_converged [Log source]] \
        [nodeset::newton_converged [Log transient]] [nodeset::newton_converged [Log failed]]
} -result {0 0 0 0}

test newton-4.3 {an empty log fails} -body {
    nodeset::newton_converged [Log empty]
} -returnCodes error -match glob -result {*no analysis*}

test newton-4.4 {a log without the marker line fails} -body {
    nodeset::newton_converged [Log noline]
} -returnCodes error -match glob -result {*operating_point*}

# ---------------------------------------------------------------------------
# Committed files
# ---------------------------------------------------------------------------

set root [file dirname $testDir]

test stamp-5.1 {the committed nodesets are stamped with the current netlists} -body {
    set current [nodeset::stamp $root [nodeset::sources $root]]
    set result {}
    foreach name {nodesets.sp nodesets_stability.sp} {
        set stamp [nodeset::read_stamp [file join $root benches $name]]
        lappend result [expr {$stamp eq $current}]
    }
    set result
} -result {1 1}

test stamp-5.2 {an edited netlist no longer matches} -body {
    set copy [makeDirectory stampcopy]
    file mkdir [file join $copy spice] [file join $copy layout]
    foreach name [nodeset::sources $root] {
        file copy [file join $root $name] [file join $copy $name]
    }
    set before [nodeset::stamp $copy [nodeset::sources $copy]]
    set channel [open [file join $copy spice cmfb.sp] a]
    puts $channel "* edited"
    close $channel
    expr {[nodeset::stamp $copy [nodeset::sources $copy]] eq $before}
} -result 0

cleanupTests
