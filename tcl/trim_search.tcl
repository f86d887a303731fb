# ---------------------------------------------------------------------------
# trim_search.tcl   Macro decks and the trim search of the command benches
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide trim_search 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval trim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target_mhz 24.0
}

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

# Name of the calling script, for messages
proc trim::Caller {} {
    file tail $::argv0
}

proc trim::require_env {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "[Caller]: $name is not set"
            exit 1
        }
    }
    return $env(SIGNOFF_DIR)
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Whole macro in the bench fixture, word and trim set by parameters.
# elements are more netlist lines, such as signal sources. The operating
# point starts from benches/nodesets.sp; start "zero" or a nodeset file of
# its own is for the generator of that file.
proc trim::macro_deck {title control {elements {}} {start nodesets}} {
    global env
    variable root
    set spice [file join $root spice]
    if {$start eq "nodesets"} {
        set nodesets ".include [file join $root benches nodesets.sp]"
    } elseif {$start eq "zero"} {
        set nodesets "* operating point from zero"
    } else {
        set nodesets ".include $start"
    }
    return [string map [list @TITLE@ $title @HEADER@ $env(SIGNOFF_HEADER) \
        @NETLIST@ $env(SIGNOFF_NETLIST) @SPICE@ $spice \
        @FIXTURE@ [file join $root benches fixture.sp] @CONTROL@ $control \
        @ELEMENTS@ $elements @NODESETS@ $nodesets] {@TITLE@
.include @HEADER@
.include @NETLIST@
.include @SPICE@/coarse_stage.sp
.include @SPICE@/fine_stage.sp
.include @SPICE@/ascrel.sp
.include @FIXTURE@
@NODESETS@

.param coarse_level = 1
.param fine0_level  = 0
.param fine1_level  = 1
.param fine2_level  = 1
.param trim0_level  = 0
.param trim1_level  = 0
.param trim2_level  = 0
.param trim3_level  = 1

vdd     vdd      0   {vdd}
vhalf   half     0   {vdd/2}
xmid    half     mid bench_midpoint
xsource inp      inn mid 0 source_fixture
xload   outp     outn mid 0 load_fixture
xref    iref     0   reference_fixture
iinp    0        inp dc 0 ac 0.5
iinn    0        inn dc 0 ac -0.5
vcoarse coarse_d 0   {vdd*coarse_level}
vfine0  fine0_d  0   {vdd*fine0_level}
vfine1  fine1_d  0   {vdd*fine1_level}
vfine2  fine2_d  0   {vdd*fine2_level}
vtrim0  trim0_d  0   {vdd*trim0_level}
vtrim1  trim1_d  0   {vdd*trim1_level}
vtrim2  trim2_d  0   {vdd*trim2_level}
vtrim3  trim3_d  0   {vdd*trim3_level}
vpd     pd_d     0   0
xpc     coarse_d coarse pin_driver
xpf0    fine0_d  fine0  pin_driver
xpf1    fine1_d  fine1  pin_driver
xpf2    fine2_d  fine2  pin_driver
xpt0    trim0_d  trim0  pin_driver
xpt1    trim1_d  trim1  pin_driver
xpt2    trim2_d  trim2  pin_driver
xpt3    trim3_d  trim3  pin_driver
xppd    pd_d     pd     pin_driver
xdut    vdd 0 inp inn outp outn iref coarse fine0 fine1 fine2 trim0 trim1 trim2 trim3 pd ascrel
@ELEMENTS@

.control
set num_threads=1
option reltol=1e-4
@CONTROL@
.endc
.end
}]
}

# Control lines that set the trim code and the pin word
proc trim::word_lines {code coarse fine} {
    set lines {}
    foreach bit {0 1 2 3} {
        lappend lines "alterparam trim${bit}_level = [expr {($code >> $bit) & 1}]"
    }
    lappend lines "alterparam coarse_level = $coarse"
    foreach bit {0 1 2} {
        lappend lines "alterparam fine${bit}_level = [expr {($fine >> $bit) & 1}]"
    }
    join $lines \n
}

# Control lines that set the trim code and word, then write |Iout/Iin|
proc trim::ac_lines {code coarse fine file {sweep "dec 40 1e5 1e9"}} {
    join [list [word_lines $code $coarse $fine] "reset" "ac $sweep" \
        "let gain = mag(i(v.xload.vsensep) - i(v.xload.vsensen))" \
        "wrdata $file gain" "destroy"] \n
}

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

# Writes run/name.sp and runs it into run/name.log. Returns the error
# message of a failed run, or an empty string.
proc trim::run_deck {run name text} {
    set path [file join $run $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b $path > [file join $run $name.log] 2>@1} message]
    cd $here
    if {$failed} {
        return "ngspice failed on $name: $message"
    }
    return ""
}

# As run_deck; a failed run ends the bench.
proc trim::simulate {run name text} {
    set message [run_deck $run $name $text]
    if {$message ne ""} {
        puts stderr "[Caller]: $message"
        exit 1
    }
}

proc trim::bandwidth_mhz {run file} {
    set data [measure::read_wrdata [file join $run $file]]
    expr {[measure::bandwidth_3db [dict get $data scale] \
        [lindex [dict get $data columns] 0]] / 1e6}
}

# ---------------------------------------------------------------------------
# Search at maximum gain
# ---------------------------------------------------------------------------

# Lowest trim code whose bandwidth at maximum gain reaches the target, or
# code 15, by bisection with one macro run a code. Returns a dict of the
# code, the bandwidth of every code in MHz (empty where a code was not
# evaluated) and the peaking at the picked code.
proc trim::search {run} {
    variable target_mhz
    lassign [measure::bisect_trim [list trim::SearchPoint $run] $target_mhz] picked seen

    set bandwidths {}
    for {set code 0} {$code < 16} {incr code} {
        if {[dict exists $seen $code]} {
            lappend bandwidths [dict get $seen $code]
        } else {
            lappend bandwidths {}
        }
    }
    set data [measure::read_wrdata [file join $run search_t$picked.txt]]
    set peaking [measure::peaking_db [lindex [dict get $data columns] 0]]
    dict create code $picked bandwidths $bandwidths peaking_db $peaking
}

# Bandwidth at maximum gain of one trim code, in MHz
proc trim::SearchPoint {run code} {
    simulate $run search_t$code [macro_deck "Ascrel trim search: code $code" \
        [ac_lines $code 1 6 search_t$code.txt]]
    bandwidth_mhz $run search_t$code.txt
}
