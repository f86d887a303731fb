# ---------------------------------------------------------------------------
# nodesets.tcl   Writes the operating-point start of the macro benches
# ---------------------------------------------------------------------------
# Run by make nodesets as `signoff sim benches/nodesets.toml nodesets
# --corner ss_cold`. It solves the macro at 3.0 and 3.6 V and writes each
# analog node as a line of the supply, v = a + b vdd, into
# benches/nodesets.sp (macro instance xdut) and benches/nodesets_stability.sp
# (the stability level, built without that instance).
#
# The reference starts from the file it replaces, so a changed netlist is
# solved by Newton from the last solution, and by gmin stepping where that
# fails. A new node starts from zero. Gmin stepping from zero found no
# operating point at ss_cold for the degenerated input branch.
#
# The start is taken at ss_cold, the corner with the highest thresholds, so
# that at every other corner the mirrors and pairs start harder on than
# they settle. Started from the typical values, the cmfb tails, the replica
# node and the N CSC lines began in weak inversion at ss_cold and Newton
# did not converge. Nodes that the word and trim pins set through logic get
# no start, since a start against a driven gate held it at the wrong level.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim_search.tcl]
source [file join $root tcl nodeset.tcl]

set run [trim::require_env]
set supplies {3.0 3.6}

# ---------------------------------------------------------------------------
# Reference solutions, word (0, 0) at trim 8
# ---------------------------------------------------------------------------
set control [list [trim::word_lines 8 0 0] "set width=1000"]
foreach supply $supplies {
    lappend control "alterparam vdd = $supply" "reset" "op" \
        "print all > [file join $run op_$supply.txt]" "destroy"
}
# The start of the file being replaced is tried first. A node that it names
# and the netlist no longer has stops ngspice at reset, so the run is made
# again without those nodes, and then from zero where Newton and stepping
# still find no solution.
proc reference {run name start} {
    global control
    set message [trim::run_deck $run reference_$name [trim::macro_deck \
        "Ascrel operating-point reference" [join $control \n] {} $start]]
    set channel [open [file join $run reference_$name.log] r]
    set log [read $channel]
    close $channel
    set missing [regexp -all -inline {Nodeset on non-existent node - (\S+),} $log]
    set solved [expr {$message eq "" && ![regexp {Transient op|[Ee]rror} $log]}]
    list $solved [lmap {match node} $missing {set node}]
}

set previous [file join $root benches nodesets.sp]
set solved 0
if {[file exists $previous]} {
    lassign [reference $run previous nodesets] solved missing
    if {!$solved && [llength $missing]} {
        set kept [file join $run kept_nodesets.sp]
        nodeset::drop_nodes $previous $kept $missing
        lassign [reference $run kept $kept] solved missing
    }
}
if {!$solved} {
    lassign [reference $run zero zero] solved missing
}
if {!$solved} {
    puts stderr "nodesets.tcl: no reference solution, see reference_zero.log"
    exit 1
}

set low  [nodeset::read_print [file join $run op_[lindex $supplies 0].txt]]
set high [nodeset::read_print [file join $run op_[lindex $supplies 1].txt]]
set lines [nodeset::fit $low $high {*}$supplies]

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
set stamp [nodeset::stamp $root [nodeset::sources $root]]

# The stability level names the cmfb outputs after its loop probes.
foreach {name prefix omit} {
    nodesets.sp           xdut. {}
    nodesets_stability.sp {}    {^(cmoc|cmof)$}
} {
    set path [file join $root benches $name]
    set channel [open $path w]
    puts -nonewline $channel [nodeset::file_text $name $prefix $lines $stamp $omit]
    close $channel
    puts "written = [llength $lines]"
}
