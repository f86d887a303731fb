# ---------------------------------------------------------------------------
# wakeup.test   Known-answer tests of the wakeup post script
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set script  [file join [file dirname $testDir] benches wakeup.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Writes a run folder with a 10 MHz tone of amplitude 0.2 until settle and
# 1.0 after it, and a common-mode pulse of lobe amperes 0.1 us after
# release. Before release the common mode dips by 300 uA and outp leaves
# compliance, which the script must not count. outp also leaves 1.3 V to
# VDD - 1.3 V for outside seconds from 0.2 us after release.
proc RunFolder {name release settle lobe outside {withRelease 1}} {
    set folder [makeDirectory $name]
    set step  1e-9
    set stop  [expr {$release + 2.5e-6}]
    set count [expr {int(round($stop / $step))}]
    set pi    [expr {acos(-1.0)}]
    set vdd   3.0
    set out [open [file join $folder wakeup_out.txt] w]
    set cm  [open [file join $folder wakeup_cm.txt] w]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $step}]
        set amplitude [expr {$time < $settle ? 0.2e-6 : 1.0e-6}]
        set value [expr {$amplitude * sin(2.0 * $pi * 10e6 * $time)}]
        if {$withRelease} {
            puts $out [format "%.9e %.9e %.9e %.9e" $time $value $time $release]
        } else {
            puts $out [format "%.9e %.9e" $time $value]
        }

        set common 0.0
        set outp   1.5
        if {abs($time - ($release - 0.1e-6)) < 5e-9} {
            set common -300e-6
            set outp   1.0
        }
        if {abs($time - ($release + 0.1e-6)) < 5e-9} {
            set common $lobe
        }
        set from [expr {$release + 0.2e-6}]
        if {$time >= $from && $time <= $from + $outside} {
            set outp 1.8
        }
        puts $cm [format "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e" \
            $time $common $time $outp $time 1.5 $time $vdd]
    }
    close $out
    close $cm
    return $folder
}

proc Run {folder} {
    set ::env(SIGNOFF_DIR) $folder
    exec [info nameofexecutable] $::script
}

proc Figure {output name} {
    if {![regexp "$name = (\\S+)" $output -> value]} {
        return "no $name in: $output"
    }
    return $value
}

proc Within {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test wakeup-1.1 {settling counts from a late release} -body {
    set output [Run [RunFolder late 2.5e-6 2.8e-6 100e-6 10e-9]]
    Within [Figure $output settle_us] 0.3 0.01
} -result ok

test wakeup-1.2 {settling counts from an early release} -body {
    set output [Run [RunFolder early 1.0e-6 1.6e-6 100e-6 10e-9]]
    Within [Figure $output settle_us] 0.6 0.01
} -result ok

test wakeup-1.3 {common-mode peak ignores the dip before release} -body {
    set output [Run [RunFolder peak 2.5e-6 2.8e-6 100e-6 10e-9]]
    Within [Figure $output cm_peak_ua] 100 1
} -result ok

test wakeup-1.4 {compliance ignores the excursion before release} -body {
    set output [Run [RunFolder outside 2.5e-6 2.8e-6 100e-6 20e-9]]
    Within [Figure $output outside_compliance_us] 0.020 0.002
} -result ok

# ---------------------------------------------------------------------------
# Missing input
# ---------------------------------------------------------------------------

test wakeup-2.1 {a record without its release time fails} -body {
    catch {Run [RunFolder norelease 2.5e-6 2.8e-6 100e-6 10e-9 0]}
} -result 1

cleanupTests
