# ---------------------------------------------------------------------------
# all.tcl   Runs every test file and totals the results
# ---------------------------------------------------------------------------

package require Tcl 8.6

set testDir [file dirname [file normalize [info script]]]

# ---------------------------------------------------------------------------
# Scratch folder and listed misses
# ---------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratchRoot $env(TMPDIR)
} else {
    set scratchRoot /tmp
}
set scratchDir [file join [file normalize $scratchRoot] measure-tests-[pid]]
file mkdir $scratchDir

set listed {}
set channel [open [file join $testDir known_misses.txt] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne "" && ![string match #* $line]} {
        lappend listed $line
    }
}
close $channel

# ---------------------------------------------------------------------------
# Test files
# ---------------------------------------------------------------------------

# Each file runs in its own tclsh. Test names are read back from the
# pass and fail lines, and checked against the file's own totals.
set passed 0
set failed 0
set ran    0
foreach file [lsort [glob -nocomplain -directory $testDir *.test]] {
    set name [file tail $file]
    set code [catch {
        exec [info nameofexecutable] $file -testdir $testDir \
            -tmpdir $scratchDir -verbose {body pass skip error} 2>@1
    } output]

    set passedNames {}
    set failedNames {}
    set totals {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> test]} {
            lappend passedNames $test
            continue
        }
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend failedNames $test
        }
        if {[regexp {\sTotal\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total filePassed fileSkipped fileFailed]} {
            set totals [list $filePassed $fileFailed]
        }
        puts $line
    }

    if {$totals eq ""} {
        puts "file error: $name stopped before its totals"
        incr failed
        incr ran
    } elseif {$totals ne [list [llength $passedNames] [llength $failedNames]]} {
        puts "file error: $name totals disagree with its test lines"
        incr failed
        incr ran
    }
    incr passed [llength $passedNames]
    incr ran    [llength $passedNames]
    foreach test $passedNames {
        if {$test in $listed} {
            puts "listed but passed: $test"
        }
    }
    foreach test $failedNames {
        incr ran
        if {$test in $listed} {
            puts "listed miss: $test"
        } else {
            incr failed
        }
    }
}

file delete -force $scratchDir

# ---------------------------------------------------------------------------
# Totals
# ---------------------------------------------------------------------------

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $ran == 0}]
