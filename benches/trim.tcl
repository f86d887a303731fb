# ---------------------------------------------------------------------------
# trim.tcl   Trim search at maximum gain, then bandwidth of every word
# ---------------------------------------------------------------------------
# The search takes the lowest trim code whose bandwidth at maximum gain is at
# least 24 MHz, or code 15 when none is, by bisection, and then measures the
# -3 dB bandwidth of the 14 words at that code and, untrimmed, at code 8. It
# runs at every corner and sample, and keeps nothing between runs.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim_search.tcl]

set untrimmed 8
set run [trim::require_env]

# ---------------------------------------------------------------------------
# Search at maximum gain
# ---------------------------------------------------------------------------
set found   [trim::search $run]
set picked  [dict get $found code]
set search  [dict get $found bandwidths]
set peaking [dict get $found peaking_db]

# ---------------------------------------------------------------------------
# Every word at the picked code and at code 8
# ---------------------------------------------------------------------------
set words {}
for {set coarse 0} {$coarse < 2} {incr coarse} {
    for {set fine 0} {$fine < 7} {incr fine} {
        lappend words $coarse $fine
    }
}
set control {}
foreach code [list $picked $untrimmed] {
    foreach {coarse fine} $words {
        lappend control [trim::ac_lines $code $coarse $fine words_t${code}_${coarse}_${fine}.txt]
    }
}
trim::simulate $run words [trim::macro_deck "Ascrel trim search: words" [join $control \n]]

foreach code [list $picked $untrimmed] {
    set bandwidths($code) {}
    foreach {coarse fine} $words {
        lappend bandwidths($code) [trim::bandwidth_mhz $run words_t${code}_${coarse}_${fine}.txt]
    }
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
proc figure {name value} {
    puts [format "%s = %.4g" $name $value]
}

figure code $picked
figure bw_min_mhz [lindex [measure::lowest $bandwidths($picked)] 0]
figure bw_ratio   [measure::spread_ratio $bandwidths($picked)]
figure peaking_db $peaking
figure untrimmed_bw_min_mhz [lindex [measure::lowest $bandwidths($untrimmed)] 0]
figure untrimmed_bw_ratio   [measure::spread_ratio $bandwidths($untrimmed)]
for {set code 0} {$code < 16} {incr code} {
    if {[lindex $search $code] ne ""} {
        figure search_t${code}_mhz [lindex $search $code]
    }
}
foreach {coarse fine} $words bandwidth $bandwidths($picked) {
    figure word_${coarse}_${fine}_mhz $bandwidth
}
