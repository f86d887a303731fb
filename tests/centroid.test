# ---------------------------------------------------------------------------
# centroid.test   Known-answer tests of the common-centroid check
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set caseDir [file join $testDir cases]
set script  [file join [file dirname $testDir] tcl centroid.tcl]
source $script

proc Case {name} {
    global caseDir
    file join $caseDir centroid_$name.txt
}

proc Within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

proc Fingers {name} {
    centroid::read_fingers [Case $name]
}

# ---------------------------------------------------------------------------
# Reading finger positions
# ---------------------------------------------------------------------------

test read-known-place {box centre moved by the transform, in um} -body {
    lassign [dict get [Fingers abba] xm9b_2] cell x y
    list $cell [Within $x 9.0 1e-9] [Within $y 10.25 1e-9]
} -result {unit ok ok}

test read-all-instances {dummies are read as fingers too} -body {
    lsort [dict keys [Fingers abba]]
} -result {dummy9_1 dummy9_2 xm9a_1 xm9a_2 xm9b_1 xm9b_2}

test read-mirror-x {a finger flipped left to right} -body {
    lassign [dict get [Fingers mirror] xm9a_1] cell x y
    list [Within $x 14.5 1e-9] [Within $y 10.25 1e-9]
} -result {ok ok}

test read-mirror-y {a finger flipped top to bottom} -body {
    lassign [dict get [Fingers mirror] xm9b_1] cell x y
    list [Within $x 15.5 1e-9] [Within $y 9.75 1e-9]
} -result {ok ok}

test read-magscale {file units follow magscale} -setup {
    set channel [open [Case abba] r]
    set text [read $channel]
    close $channel
    set path [makeFile [string map {"magscale 1 2" "magscale 1 1"} $text] \
        centroid_unit.txt]
} -body {
    lassign [dict get [centroid::read_fingers $path] xm9b_2] cell x y
    list [Within $x 18.0 1e-9] [Within $y 20.5 1e-9]
} -cleanup {
    removeFile centroid_unit.txt
} -result {ok ok}

test read-missing-file {a file that is not there fails} -body {
    centroid::read_fingers [Case absent]
} -returnCodes error -match glob -result {*no readable file*}

test read-garbled {a transform that is not numbers fails} -body {
    Fingers garbled
} -returnCodes error -match glob -result {*line 21: bad transform*}

test read-truncated {an instance with no transform fails} -body {
    Fingers truncated
} -returnCodes error -match glob -result {*xm9a_1 has no transform or box*}

test read-unknown-kit {a technology with no known lambda fails} -body {
    Fingers nokit
} -returnCodes error -match glob -result {*unknown technology "nokit"*}

test read-not-magic {a file of another kind fails} -body {
    centroid::read_fingers [file join $caseDir wrdata_two.txt]
} -returnCodes error -match glob -result {*is not a Magic layout*}

# ---------------------------------------------------------------------------
# Pairs
# ---------------------------------------------------------------------------

test pair-abba {interdigitated halves share one centroid} -body {
    set result [centroid::check_pair [Fingers abba] xm9]
    lassign [dict get $result centroida] xa ya
    lassign [dict get $result centroidb] xb yb
    list [dict get $result counta] [dict get $result countb] \
        [Within $xa 8.0 1e-9] [Within $ya 10.25 1e-9] \
        [Within $xb 8.0 1e-9] [Within $yb 10.25 1e-9]
} -result {2 2 ok ok ok ok}

test pair-aabb {side by side halves fail} -body {
    centroid::check_pair [Fingers aabb] xm9
} -returnCodes error -match glob \
    -result {*xm9a and xm9b centroids differ by 4.000 um in x and 0.000 um in y}

test pair-missing-finger {one finger missing from a half fails} -body {
    centroid::check_pair [Fingers missing] xm9
} -returnCodes error -match glob -result {*xm9a has 3 fingers and xm9b has 4}

test pair-y-drift {halves apart in y alone fail} -body {
    centroid::check_pair [Fingers ydrift] xm9
} -returnCodes error -match glob -result {*differ by 0.000 um in x and 0.050 um in y}

test pair-single {one finger a side fails} -body {
    centroid::check_pair [Fingers single] xm9
} -returnCodes error -match glob -result {*xm9a has 1 fingers, fewer than two}

test pair-mixed-cells {halves drawn from two cells fail} -body {
    centroid::check_pair [Fingers mixed] xm9
} -returnCodes error -match glob -result {*drawn from different cells: unit, other}

test pair-absent {a pair with no fingers fails} -body {
    centroid::check_pair [Fingers abba] xm8
} -returnCodes error -match glob -result {*xm8a has 0 fingers*}

test pair-within-tolerance {an offset of 0.25 nm passes} -body {
    lassign [dict get [centroid::check_pair [Fingers fine] xm9] offset] dx dy
    list [Within $dx 0.00025 1e-9] [Within $dy 0.0 1e-9]
} -result {ok ok}

test pair-past-tolerance {an offset of 1.5 nm fails} -body {
    centroid::check_pair [Fingers coarse] xm9
} -returnCodes error -match glob -result {*differ by 0.002 um in x*}

test pair-bad-name {a pair name that is no identifier fails} -body {
    centroid::check_pair [Fingers abba] {xm.*}
} -returnCodes error -match glob -result {*bad pair name*}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

test command-pass {a good placement exits 0 and reports the pair} -body {
    exec [info nameofexecutable] $script [Case abba] xm9
} -result {centroid_abba.txt: xm9, 2 fingers a side, centroid (8.000, 10.250) um}

test command-fail {a slip prints the failure and exits non-zero} -body {
    list [catch {exec [info nameofexecutable] $script [Case aabb] xm9} output] \
        [string match "*centroid check failed: centroid_aabb.txt:*centroids differ*" $output]
} -result {1 1}

test command-missing-file {a missing layout exits non-zero} -body {
    catch {exec [info nameofexecutable] $script [Case absent] xm9}
} -result 1

test command-no-pairs {no pair named exits non-zero} -body {
    catch {exec [info nameofexecutable] $script [Case abba]}
} -result 1

cleanupTests
