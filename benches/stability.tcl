# ---------------------------------------------------------------------------
# stability.tcl   Phase margins of one stability run
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "stability.tcl: SIGNOFF_DIR is not set"
    exit 1
}
set run $env(SIGNOFF_DIR)

# Trim code of the run: 15 (stability.sp) or 0 (stability_trim0.sp)
if {$argc != 1 || [lindex $argv 0] ni {15 0}} {
    puts stderr "usage: stability.tcl 15|0"
    exit 1
}
set code [lindex $argv 0]
set flag [expr {$code == 15 ? 1 : 0}]

# ---------------------------------------------------------------------------
# Loops and gain words
# ---------------------------------------------------------------------------
# Every loop is run at all 14 words (coarse bit, fine code), because each
# stage's loops see the other stage's word through its load.
set groups {
    coarse_loop pc
    fine_loop   pf
    coarse_cm   pcc
    fine_cm     pfc
    servo       ps
}
set words {}
foreach coarse {0 1} {
    foreach fine {0 1 2 3 4 5 6} {
        lappend words [list $coarse $fine]
    }
}

proc run_base {run probe word flag} {
    lassign $word coarse fine
    return [file join $run loop_${probe}_c${coarse}_f${fine}_t${flag}]
}

# ---------------------------------------------------------------------------
# Margin of every run
# ---------------------------------------------------------------------------
set result [dict create]
foreach {group probe} $groups {
    set margins {}
    set crossings {}
    set gains {}
    foreach word $words {
        set base [run_base $run $probe $word $flag]
        set loop [measure::loop_margin ${base}_r1.txt ${base}_r2.txt]
        lappend margins   [dict get $loop pm_deg]
        lappend crossings [dict get $loop crossover_hz]
        lappend gains     [dict get $loop low_gain_db]
    }
    lassign [measure::lowest $margins] margin index
    dict set result $group pm        $margin
    dict set result $group crossover [lindex $crossings $index]
    dict set result $group word      [lindex $words $index]
    dict set result $group gain      [lindex [measure::lowest $gains] 0]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
proc figure {name value} {
    puts [format "%s = %.4g" $name $value]
}

foreach group {coarse_loop fine_loop coarse_cm fine_cm servo} {
    figure ${group}_pm_deg [dict get $result $group pm]
    figure ${group}_fx_mhz [expr {[dict get $result $group crossover] / 1e6}]
}
foreach group {coarse_cm fine_cm} {
    figure ${group}_gain_db [dict get $result $group gain]
}

set common   [list [dict get $result coarse_cm pm]   [dict get $result fine_cm pm]]
set cmgain   [list [dict get $result coarse_cm gain] [dict get $result fine_cm gain]]

figure cmfb_pm_deg     [lindex [measure::lowest $common] 0]
figure cm_gain_min_db  [lindex [measure::lowest $cmgain] 0]
figure servo_pm_deg    [dict get $result servo pm]

# ---------------------------------------------------------------------------
# Common mode of the follower loops
# ---------------------------------------------------------------------------
# Both halves are broken in phase. The loop gain is below 1 at low frequency
# and may cross 1 several times, so every crossing is judged. A loop that
# never reaches 1 loses no margin and counts as 180 deg; its peak gain is
# printed beside it.
set worst    {}
set peak     -Inf
set crossMax 0
set cmMargin [dict create]
foreach {stage probe} {coarse pccm fine pfcm} {
    set stageWorst {}
    foreach word $words {
        set base [run_base $run $probe $word $flag]
        set loop [measure::loop_crossings ${base}_r1.txt ${base}_r2.txt]
        set crossings [dict get $loop crossings]
        set peak [expr {max($peak, [dict get $loop peak_db])}]
        set crossMax [expr {max($crossMax, [llength $crossings])}]
        if {![llength $crossings]} {
            continue
        }
        set candidate [linsert [measure::worst_crossing $crossings] end $word]
        if {$stageWorst eq "" || [lindex $candidate 1] < [lindex $stageWorst 1]} {
            set stageWorst $candidate
        }
    }
    if {$stageWorst eq ""} {
        figure ${stage}_follower_cm_pm_deg 180
        dict set cmMargin $stage [dict create pm 180.0 word {}]
        continue
    }
    figure ${stage}_follower_cm_pm_deg [lindex $stageWorst 1]
    figure ${stage}_follower_cm_fx_mhz [expr {[lindex $stageWorst 0] / 1e6}]
    dict set cmMargin $stage [dict create pm [lindex $stageWorst 1] \
                                   word [lindex $stageWorst 2]]
    if {$worst eq "" || [lindex $stageWorst 1] < [lindex $worst 1]} {
        set worst $stageWorst
    }
}
if {$worst eq ""} {
    figure follower_cm_pm_deg 180
} else {
    figure follower_cm_pm_deg [lindex $worst 1]
    figure follower_cm_fx_mhz [expr {[lindex $worst 0] / 1e6}]
    figure follower_cm_coarse [lindex $worst 2 0]
    figure follower_cm_fine   [lindex $worst 2 1]
}
figure follower_cm_peak_db   $peak
figure follower_cm_crossings $crossMax

# ---------------------------------------------------------------------------
# Follower loops in both modes
# ---------------------------------------------------------------------------
# loop_pm_deg is the worst of the differential and the common mode of the
# follower loops of both stages, with the word where it falls. A common
# mode that never reaches 1 enters at 180 deg and names no word.
set margins [list [dict get $result coarse_loop pm] [dict get $result fine_loop pm] \
                 [dict get $cmMargin coarse pm]      [dict get $cmMargin fine pm]]
set places  [list [dict get $result coarse_loop word] [dict get $result fine_loop word] \
                 [dict get $cmMargin coarse word]      [dict get $cmMargin fine word]]
lassign [measure::lowest $margins] loopMargin index
figure loop_pm_deg $loopMargin
set place [lindex $places $index]
if {[llength $place] == 2} {
    figure loop_pm_coarse [lindex $place 0]
    figure loop_pm_fine   [lindex $place 1]
}
