# ---------------------------------------------------------------------------
# supply.tcl   Output common mode after supply steps, maximum gain
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim_search.tcl]

set run [trim::require_env]
if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
    puts stderr "supply.tcl: SIGNOFF_VDD is not set"
    exit 1
}
set vdd $env(SIGNOFF_VDD)

# ---------------------------------------------------------------------------
# Search at maximum gain
# ---------------------------------------------------------------------------
set picked [dict get [trim::search $run] code]
set codes  [lsort -unique -integer [list $picked 15]]

# ---------------------------------------------------------------------------
# Supply steps under a tone
# ---------------------------------------------------------------------------
# The supply steps towards the middle of its 3.0 to 3.6 V range and back, so
# that both edges stay inside it at every corner.
set step     [expr {$vdd < 3.3 - 1e-6 ? 0.1 : -0.1}]
set rise     10e-9
set edges    {0.4e-6 0.9e-6}
set stop     1.4e-6
set fraction 0.1

set moved [expr {$vdd + $step}]
set first [lindex $edges 0]
set back  [lindex $edges 1]
set pwl [format "0 %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g" $vdd \
    $first $vdd [expr {$first + $rise}] $moved \
    $back $moved [expr {$back + $rise}] $vdd]

set tone {
isigp 0 inp dc 0 sin(0  0.25u 1meg)
isign 0 inn dc 0 sin(0 -0.25u 1meg)
}

set control {"option method=gear" "save v.xload.vsensep#branch v.xload.vsensen#branch"}
foreach code $codes {
    lappend control [trim::word_lines $code 1 6] "reset" \
        "alter @vdd\[pwl\] = \[ $pwl \]" \
        "tran 1n $stop 0 1n" \
        "let out_cm = 0.5 * (i(v.xload.vsensep) + i(v.xload.vsensen))" \
        "wrdata supply_t$code.txt out_cm" "destroy"
}
trim::simulate $run steps [trim::macro_deck "Ascrel supply steps" \
    [join $control \n] $tone]

# ---------------------------------------------------------------------------
# Peak and lobes of each code
# ---------------------------------------------------------------------------
set windows [list [list $first $back] [list $back $stop]]
set waveforms {}
foreach code $codes {
    set table [measure::read_wrdata [file join $run supply_t$code.txt]]
    set times [dict get $table scale]

    # A transient that stops early still writes its points
    if {[lindex $times end] < 0.999 * $stop} {
        puts stderr "supply.tcl: the transient at trim $code ended at\
            [lindex $times end] s"
        exit 1
    }
    dict set waveforms $code [list $times [lindex [dict get $table columns] 0]]
}

# Overall peak, over both edges and codes
set peak 0.0
foreach code $codes {
    lassign [measure::edge_lobes {*}[dict get $waveforms $code] $windows \
        $fraction] codePeak
    set peak [expr {max($peak, abs($codePeak))}]
}

# Lobes of every edge above a tenth of that peak
set lobes 0
foreach code $codes {
    lassign [measure::edge_lobes {*}[dict get $waveforms $code] $windows \
        $fraction $peak] codePeak codeLobes perEdge
    puts [format "peak_t%d_ua = %.4g" $code [expr {1e6 * abs($codePeak)}]]
    puts [format "lobes_t%d = %d" $code $codeLobes]
    foreach name {away back} edge $perEdge {
        lassign $edge edgePeak edgeLobes
        puts [format "peak_t%d_%s_ua = %.4g" $code $name [expr {1e6 * $edgePeak}]]
        puts [format "lobes_t%d_%s = %d" $code $name $edgeLobes]
    }
    set lobes [expr {max($lobes, $codeLobes)}]
}

puts [format "code = %d" $picked]
puts [format "step_v = %.3g" $step]
puts [format "peak_ua = %.4g" [expr {1e6 * $peak}]]
puts [format "lobes = %d" $lobes]
