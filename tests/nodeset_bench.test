# ---------------------------------------------------------------------------
# nodeset_bench.test   Gain bench figures with and without the nodesets
# ---------------------------------------------------------------------------
# Runs `signoff sim signoff/ascrel.toml gain --corner tt --samples 0` on the
# project and on a copy whose benches/nodesets.sp holds no nodeset, and
# compares every printed figure. It needs make layout, as the bench
# simulates the drawn networks' extraction.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set root    [file dirname $testDir]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Figures of the bench's summary line "gain tt: name=value, ..."
proc Figures {log} {
    if {![regexp -line {^gain tt: (.*)$} $log -> line]} {
        error "no figure line in the gain log"
    }
    set figures [dict create]
    foreach pair [split $line ,] {
        if {![regexp {^\s*(\S+)=(\S+)\s*$} $pair -> name value]
                || ![string is double -strict $value]} {
            error "unparsed figure: $pair"
        }
        dict set figures $name $value
    }
    return $figures
}

# Runs the gain bench in project folder, output below out; returns the
# figures and the number of operating points that needed gmin stepping.
proc GainRun {project out} {
    set here [pwd]
    cd $project
    set failed [catch {exec signoff sim signoff/ascrel.toml gain --corner tt \
        --samples 0 --out $out 2>@1} log]
    cd $here
    if {$failed} {
        error "gain bench failed in $project: [string range $log end-400 end]"
    }
    set channel [open [file join $out spec gain tt run.log] r]
    set runLog [read $channel]
    close $channel
    list [Figures $log] [regexp -all {Starting dynamic gmin stepping} $runLog]
}

# Copy of the project whose nodeset file is a comment only
proc BareCopy {} {
    global root
    set copy [file join [temporaryDirectory] bare]
    file delete -force $copy
    file mkdir $copy [file join $copy build]
    foreach folder {benches spice signoff tcl} {
        file copy [file join $root $folder] $copy
    }
    file copy [file join $root build layout] [file join $copy build]
    set channel [open [file join $copy benches nodesets.sp] w]
    puts $channel "* no nodesets: the operating point starts from zero"
    close $channel
    return $copy
}

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

test nodeset_bench-1.1 {the drawn networks are there} -body {
    list [file exists [file join $root build layout transconductor_p3.mag]] \
        [file exists [file join $root build layout transconductor_n3.mag]]
} -result {1 1}

test nodeset_bench-1.2 {every gain figure agrees with and without the nodesets} -body {
    lassign [GainRun $root [file join [temporaryDirectory] with]] with withSteps
    lassign [GainRun [BareCopy] [file join [temporaryDirectory] without]] without withoutSteps

    # The figures agree within the operating point's own tolerance; the
    # run without nodesets is shown to have taken the other path.
    set result {}
    if {[lsort [dict keys $with]] ne [lsort [dict keys $without]]} {
        lappend result "figure names differ"
    }
    dict for {name value} $with {
        set other [dict get $without $name]
        if {abs($value - $other) > 1e-3 + 1e-4 * abs($value)} {
            lappend result "$name $value against $other"
        }
    }
    if {$withSteps != 0} {
        lappend result "$withSteps points stepped gmin with the nodesets"
    }
    if {$withoutSteps == 0} {
        lappend result "no point stepped gmin without the nodesets"
    }
    list [dict size $with] $result
} -cleanup {
    foreach folder {with without bare} {
        file delete -force [file join [temporaryDirectory] $folder]
    }
} -result {22 {}}

cleanupTests
