# ---------------------------------------------------------------------------
# convergence.tcl   Direct Newton from the nodesets, stepping off
# ---------------------------------------------------------------------------
# Each operating point runs alone, with gmin and source stepping off and the
# transient fall-back cut to 10 ns, so a point that Newton does not reach
# from benches/nodesets.sp shows in its log and counts as a failure.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim_search.tcl]
source [file join $root tcl nodeset.tcl]

set run [trim::require_env]

# trim, coarse and fine of each point; the last two set FINE0, whose gate
# needed its own start
set points {
    0  0 0
    0  1 6
    15 0 0
    15 1 6
    8  0 1
    8  1 5
}

set options ".options gminsteps=0 srcsteps=0"
set failures 0
foreach {code coarse fine} $points {
    set name op_t${code}_${coarse}_${fine}
    set control [join [list [trim::word_lines $code $coarse $fine] "reset" \
        "optran 1 0 0 1n 10n 0" "op" "echo \"operating_point = 1\"" \
        "print v(xdut.vcg) v(outp) v(outn)"] \n]
    trim::simulate $run $name [trim::macro_deck "Ascrel operating point: $name" \
        $control $options]

    set channel [open [file join $run $name.log] r]
    set log [read $channel]
    close $channel
    set converged [nodeset::newton_converged $log]
    puts "newton_t${code}_${coarse}_${fine} = $converged"
    if {!$converged} {
        incr failures
    }
}

puts "points = [expr {[llength $points] / 3}]"
puts "failures = $failures"
