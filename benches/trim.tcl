# ---------------------------------------------------------------------------
# trim.tcl   Trim search at maximum gain, then bandwidth of every word
# ---------------------------------------------------------------------------
# The search takes the lowest trim code whose bandwidth at maximum gain is at
# least 24 MHz, or code 15 when none is, and then measures the -3 dB
# bandwidth of the 14 words at that code and, untrimmed, at code 8. It runs
# at every corner and sample, and keeps nothing between runs.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set target_mhz 24.0
set untrimmed  8

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "trim.tcl: $name is not set"
        exit 1
    }
}
set run $env(SIGNOFF_DIR)

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
proc deck_text {title control} {
    global env root
    set spice [file join $root spice]
    return [string map [list @TITLE@ $title @HEADER@ $env(SIGNOFF_HEADER) \
        @NETLIST@ $env(SIGNOFF_NETLIST) @SPICE@ $spice \
        @FIXTURE@ [file join $root benches fixture.sp] @CONTROL@ $control] {@TITLE@
.include @HEADER@
.include @NETLIST@
.include @SPICE@/coarse_stage.sp
.include @SPICE@/fine_stage.sp
.include @SPICE@/ascrel.sp
.include @FIXTURE@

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

.control
set num_threads=1
option reltol=1e-4
@CONTROL@
.endc
.end
}]
}

# Control lines that set the trim code and word, then write |Iout/Iin|.
proc ac_lines {code coarse fine file} {
    set lines {}
    foreach bit {0 1 2 3} {
        lappend lines "alterparam trim${bit}_level = [expr {($code >> $bit) & 1}]"
    }
    lappend lines "alterparam coarse_level = $coarse"
    foreach bit {0 1 2} {
        lappend lines "alterparam fine${bit}_level = [expr {($fine >> $bit) & 1}]"
    }
    lappend lines "reset" "ac dec 40 1e5 1e9" \
        "let gain = mag(i(v.xload.vsensep) - i(v.xload.vsensen))" \
        "wrdata $file gain" "destroy"
    join $lines \n
}

proc simulate {name control} {
    global run
    set path [file join $run $name.sp]
    set channel [open $path w]
    puts $channel [deck_text "Ascrel trim search: $name" $control]
    close $channel
    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b $path > [file join $run $name.log] 2>@1} message]
    cd $here
    if {$failed} {
        puts stderr "trim.tcl: ngspice failed on $name: $message"
        exit 1
    }
}

proc bandwidth_mhz {file} {
    global run
    set data [measure::read_wrdata [file join $run $file]]
    expr {[measure::bandwidth_3db [dict get $data scale] \
        [lindex [dict get $data columns] 0]] / 1e6}
}

# ---------------------------------------------------------------------------
# Search at maximum gain
# ---------------------------------------------------------------------------
set control {}
for {set code 0} {$code < 16} {incr code} {
    lappend control [ac_lines $code 1 6 search_t$code.txt]
}
simulate search [join $control \n]

set search {}
for {set code 0} {$code < 16} {incr code} {
    lappend search [bandwidth_mhz search_t$code.txt]
}
set picked [measure::pick_trim $search $target_mhz]
set data [measure::read_wrdata [file join $run search_t$picked.txt]]
set peaking [measure::peaking_db [lindex [dict get $data columns] 0]]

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
        lappend control [ac_lines $code $coarse $fine words_t${code}_${coarse}_${fine}.txt]
    }
}
simulate words [join $control \n]

foreach code [list $picked $untrimmed] {
    set bandwidths($code) {}
    foreach {coarse fine} $words {
        lappend bandwidths($code) [bandwidth_mhz words_t${code}_${coarse}_${fine}.txt]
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
    figure search_t${code}_mhz [lindex $search $code]
}
foreach {coarse fine} $words bandwidth $bandwidths($picked) {
    figure word_${coarse}_${fine}_mhz $bandwidth
}
