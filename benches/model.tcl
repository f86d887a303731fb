# ---------------------------------------------------------------------------
# model.tcl   Stage model fit and model cascade against the transistors
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim_search.tcl]
source [file join $root tcl model_fit.tcl]
source [file join $root tcl model_deck.tcl]

set run [trim::require_env]

# Width of the models' pin threshold, about VDD/2. The pins swing rail to
# rail, so any width well under 0.3 V decodes them fully.
set pin_width 0.05

# Stage words run for the fit, {coarse fine}. Every one of them is also a
# macro word, because the neighbour stage is held at code 0. The gain bit
# weights come from the single-bit words of fit_words alone, and the poles
# and input branch of each stage from its response at every one of its own
# words.
set fit_words      {{0 0} {1 0} {0 1} {0 2} {0 4}}
set response_words {{0 0} {1 0} {0 1} {0 2} {0 3} {0 4} {0 5} {0 6}}

# Highest frequency of the response fits, about four times the cascade
# bandwidth. The input impedance peaks near 100 MHz, past the reach of one
# pole and zero, so its fit stops lower.
set transfer_fmax  100e6
set impedance_fmax 60e6

proc figure {name value {format %.4g}} {
    puts [format "%s = $format" $name $value]
}

# A fit step that fails ends the bench with its message.
proc checked {script} {
    if {[catch {uplevel 1 $script} result]} {
        puts stderr "model.tcl: $result"
        exit 1
    }
    return $result
}

# ---------------------------------------------------------------------------
# Trim code
# ---------------------------------------------------------------------------
# MODEL_TRIM gives the code in place of the search, for records made outside
# CI. The search also gives the macro bandwidth at that code, so a given code
# costs one macro run to measure it.
if {[info exists env(MODEL_TRIM)] && $env(MODEL_TRIM) ne ""} {
    set code $env(MODEL_TRIM)
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        puts stderr "model.tcl: MODEL_TRIM must be a code from 0 to 15, not \"$code\""
        exit 1
    }
    set code [expr {$code + 0}]
    trim::simulate $run macro_bw [trim::macro_deck "Ascrel model bench: macro bandwidth" \
        [trim::ac_lines $code 1 6 macro_bw.txt]]
    set macro_bw_mhz [checked {trim::bandwidth_mhz $run macro_bw.txt}]
} else {
    set found [trim::search $run]
    set code  [dict get $found code]
    set macro_bw_mhz [lindex [dict get $found bandwidths] $code]
}

# ---------------------------------------------------------------------------
# Stage decks
# ---------------------------------------------------------------------------
proc stage_deck {title control {elements {}}} {
    global env root code
    set spice   [file join $root spice]
    set benches [file join $root benches]
    set trims {}
    foreach bit {0 1 2 3} {
        lappend trims ".param trim${bit}_level = [expr {($code >> $bit) & 1}]"
    }
    return [string map [list @TITLE@ $title @HEADER@ $env(SIGNOFF_HEADER) \
        @NETLIST@ $env(SIGNOFF_NETLIST) @SPICE@ $spice @BENCHES@ $benches \
        @TRIMS@ [join $trims \n] @CONTROL@ $control @ELEMENTS@ $elements] {@TITLE@
.include @HEADER@
.include @NETLIST@
.include @SPICE@/coarse_stage.sp
.include @BENCHES@/sensed.sp
.include @BENCHES@/model_stages.sp
.include @BENCHES@/fixture.sp

@TRIMS@
.param c_level  = 0
.param f0_level = 0
.param f1_level = 0
.param f2_level = 0
.param acin     = 1
.param acmid    = 0
.param acout    = 0

vdd     vdd     0    {vdd}
vhalf   half    0    {vdd/2}
xmid    half    mid  bench_midpoint
xsource inp     inn  mid 0 source_fixture
xload   loadp   loadn mid 0 load_fixture
xref    iref    0    reference_fixture
iinp    0       inp  dc 0 ac {acin/2}
iinn    0       inn  dc 0 ac {-acin/2}
idiff   inn     inp  dc 0
voutp   outp    loadp dc 0 ac {acout}
voutn   outn    loadn dc 0 ac {-acout}

* trim pins
vtrim0  trim0_d 0    {vdd*trim0_level}
vtrim1  trim1_d 0    {vdd*trim1_level}
vtrim2  trim2_d 0    {vdd*trim2_level}
vtrim3  trim3_d 0    {vdd*trim3_level}
xpt0    trim0_d trim0 pin_driver
xpt1    trim1_d trim1 pin_driver
xpt2    trim2_d trim2 pin_driver
xpt3    trim3_d trim3 pin_driver

* decoded lines, each a level source on a step source for word changes
.csparam supply = {vdd}
vc      c       sc   {vdd*c_level}
vcb     cb      scb  {vdd*(1-c_level)}
vf0     f0      sf0  {vdd*f0_level}
vf0b    f0b     sf0b {vdd*(1-f0_level)}
vf1     f1      sf1  {vdd*f1_level}
vf1b    f1b     sf1b {vdd*(1-f1_level)}
vf2     f2      sf2  {vdd*f2_level}
vf2b    f2b     sf2b {vdd*(1-f2_level)}
vsc     sc      0    dc 0 pwl(0 0 1 0)
vscb    scb     0    dc 0 pwl(0 0 1 0)
vsf0    sf0     0    dc 0 pwl(0 0 1 0)
vsf0b   sf0b    0    dc 0 pwl(0 0 1 0)
vsf1    sf1     0    dc 0 pwl(0 0 1 0)
vsf1b   sf1b    0    dc 0 pwl(0 0 1 0)
vsf2    sf2     0    dc 0 pwl(0 0 1 0)
vsf2b   sf2b    0    dc 0 pwl(0 0 1 0)
vpd     pd      0    0
vpdb    pdb     0    {vdd}

xdut    vdd 0 inp inn outp outn iref trim0 trim1 trim2 trim3 c cb f0 f0b f1 f1b f2 f2b
+       pd pdb ascrel_lines
@ELEMENTS@

.control
set num_threads=1
option reltol=1e-4
@CONTROL@
.endc
.end
}]
}

proc stage_word_lines {coarse fine} {
    set lines [list "alterparam c_level = $coarse"]
    foreach bit {0 1 2} {
        lappend lines "alterparam f${bit}_level = [expr {($fine >> $bit) & 1}]"
    }
    join $lines \n
}

# ---------------------------------------------------------------------------
# Stage runs: operating point and response at each stage word
# ---------------------------------------------------------------------------
# Written vectors: the magnitudes of the coarse transfer, coarse feedback
# transconductance and coarse input resistance and the same three of the
# fine stage, then the real and imaginary parts of the coarse transfer,
# coarse input impedance, fine transfer and fine input impedance.
set ac_lines {
    let c_tf  = (i(v.xdut.vmidp) - i(v.xdut.vmidn)) / (i(v.xdut.vcinp) - i(v.xdut.vcinn))
    let c_zin = (v(xdut.xcp) - v(xdut.xcn)) / (i(v.xdut.vcinp) - i(v.xdut.vcinn))
    let f_tf  = (i(voutp) - i(voutn)) / (i(v.xdut.vmidp) - i(v.xdut.vmidn))
    let f_zin = (v(xdut.xfp) - v(xdut.xfn)) / (i(v.xdut.vmidp) - i(v.xdut.vmidn))
    let c_h   = mag(c_tf)
    let c_gfb = mag((i(v.xdut.vcfbp) - i(v.xdut.vcfbn)) / (v(xdut.xcoarse.ap) - v(xdut.xcoarse.an)))
    let c_rin = mag(c_zin)
    let f_h   = mag(f_tf)
    let f_gfb = mag((i(v.xdut.vffbp) - i(v.xdut.vffbn)) / (v(xdut.xfine.ap) - v(xdut.xfine.an)))
    let f_rin = mag(f_zin)
    let c_tf_re  = real(c_tf)
    let c_tf_im  = imag(c_tf)
    let c_zin_re = real(c_zin)
    let c_zin_im = imag(c_zin)
    let f_tf_re  = real(f_tf)
    let f_tf_im  = imag(f_tf)
    let f_zin_re = real(f_zin)
    let f_zin_im = imag(f_zin)
}
set ac_names {c_h c_gfb c_rin f_h f_gfb f_rin c_tf_re c_tf_im c_zin_re c_zin_im
    f_tf_re f_tf_im f_zin_re f_zin_im}

# Operating point: coarse vin, vout, icm, iq, then fine vin, vout, icm, iq
set op_lines {
    let c_vin  = (v(xdut.xcp) + v(xdut.xcn)) / 2
    let c_vout = (v(xdut.midp) + v(xdut.midn)) / 2
    let c_icm  = (i(v.xdut.vmidp) + i(v.xdut.vmidn)) / 2
    let c_iq   = (abs(@n.xdut.xcoarse.xtpp.xm2a.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcoarse.xtpp.xm2b.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcoarse.xtpn.xm2a.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcoarse.xtpn.xm2b.nsg13_hv_pmos[ids])) / 2
    let f_vin  = (v(xdut.xfp) + v(xdut.xfn)) / 2
    let f_vout = (v(outp) + v(outn)) / 2
    let f_icm  = (i(voutp) + i(voutn)) / 2
    let f_iq   = (i(v.xdut.xfine.vtpp2) + i(v.xdut.xfine.vtpp3) + i(v.xdut.xfine.vtpn2) + i(v.xdut.xfine.vtpn3)) / 2
}
set op_names {c_vin c_vout c_icm c_iq f_vin f_vout f_icm f_iq}

set control [list [stage_word_lines 0 0] reset op [string trim $op_lines] \
    "echo \"[join [lmap name $op_names {string cat {$&} $name}]]\" > op_0_0.txt" destroy]
foreach word $response_words {
    lassign $word coarse fine
    lappend control [stage_word_lines $coarse $fine] reset "ac dec 20 1e5 1e9" \
        [string trim $ac_lines] "wrdata ac_${coarse}_${fine}.txt [join $ac_names]" destroy
}

# Output resistance at code 0, one stage output driven at a time
lappend control [stage_word_lines 0 0] "alterparam acin = 0" "alterparam acmid = 1" reset \
    "ac lin 1 1e5 1e5" \
    "let rout = mag((v(xdut.midp) - v(xdut.midn)) / (i(v.xdut.vmidp) - i(v.xdut.vmidn)))" \
    "wrdata rout_coarse.txt rout" \
    destroy
lappend control "alterparam acmid = 0" "alterparam acout = 1" reset "ac lin 1 1e5 1e5" \
    "let rout = mag((v(outp) - v(outn)) / (i(voutp) - i(voutn)))" "wrdata rout_fine.txt rout" \
    destroy

trim::simulate $run stages [stage_deck "Ascrel model bench: stage runs" [join $control \n]]

# ---------------------------------------------------------------------------
# Stage runs: DC transfer about the quiescent point
# ---------------------------------------------------------------------------
# Each stage at its largest single-bit word, swept until its transconductor
# current swings by iq, that is an input of iq(1-x)/2.
set quiescent [checked {modelfit::read_numbers [file join $run op_0_0.txt] 8}]
lassign $quiescent c_vin c_vout c_icm c_iq f_vin f_vout f_icm f_iq

set sweep_points 20
set c_span [expr {$c_iq * (1.0 - 0.75) / 2.0}]
set f_span [expr {$f_iq * (1.0 - 0.5) / 2.0}]
set control {}
foreach {stage coarse fine span output} [list \
        coarse 1 0 $c_span {(i(v.xdut.vmidp) - i(v.xdut.vmidn)) / 2} \
        fine   0 4 $f_span {(i(voutp) - i(voutn)) / 2}] {
    # Round the step first and span a whole number of steps, because ngspice
    # drops the last point when the printed span is a hair short.
    set step [format %.3e [expr {2.0 * $span / $sweep_points}]]
    set span [expr {$step * $sweep_points / 2.0}]
    lappend control [stage_word_lines $coarse $fine] "alterparam acin = 0" reset \
        [format "dc idiff %.6e %.6e %.6e" [expr {-$span}] $span $step] \
        "let y = $output" "wrdata sweep_$stage.txt y" destroy
}
trim::simulate $run sweeps [stage_deck "Ascrel model bench: DC transfer" [join $control \n]]

# ---------------------------------------------------------------------------
# Stage runs: two tones at each stage's largest word
# ---------------------------------------------------------------------------
# Tones of benches/im3.sp, 0.25 uA a side at 5 and 6 MHz. The fine stage
# is driven with 7 times that, the coarse gain ahead of it in the macro,
# because its products at 0.25 uA lie near -116 dBc, at the floor of the
# simulator's tolerances.
set tone_coarse 0.25e-6
set tone_fine   1.75e-6
set stage_tones {
.param tone = 0.25u
isig5p  0 inp dc 0 sin(0  {tone} 5meg)
isig5n  0 inn dc 0 sin(0 {-tone} 5meg)
isig6p  0 inp dc 0 sin(0  {tone} 6meg)
isig6n  0 inn dc 0 sin(0 {-tone} 6meg)
}

# Differential currents, each half the difference of its pair: coarse
# input, between the stages, fine output
set tone_vectors {
    let c_in  = (i(v.xdut.vcinp) - i(v.xdut.vcinn)) / 2
    let mid   = (i(v.xdut.vmidp) - i(v.xdut.vmidn)) / 2
    let f_out = (i(voutp) - i(voutn)) / 2
}
set saved "save v.xdut.vcinp#branch v.xdut.vcinn#branch v.xdut.vmidp#branch\
    v.xdut.vmidn#branch voutp#branch voutn#branch"
set control [list "alterparam acin = 0" "option method=gear"]
foreach {stage coarse fine} {coarse 1 0 fine 0 6} {
    lappend control [stage_word_lines $coarse $fine] \
        [format "alterparam tone = %.6g" [set tone_$stage]] reset $saved \
        "tran 1n 3u 0 2n" [string trim $tone_vectors] \
        "wrdata tones_$stage.txt c_in mid f_out" destroy
}
trim::simulate $run stage_tones [stage_deck "Ascrel model bench: stage two tones" \
    [join $control \n] $stage_tones]

# ---------------------------------------------------------------------------
# Stage runs: word change
# ---------------------------------------------------------------------------
# Each stage takes its largest single-bit change up at change_up and back at
# change_down, with 2 uA of DC differential input and no tone, so that the
# settling of the output is that of the gain alone. The common mode takes
# about 200 ns to settle after its pulse, and a shorter gap moves the
# charge by half.
set change_up   20e-9
set change_down 270e-9
set change_stop 520e-9
set change_edge 0.1e-9
set change_tail 70e-9

# Control lines that step a decoded line and its complement up and back
proc line_change_lines {line} {
    global change_up change_down change_edge
    set times [list $change_up [expr {$change_up + $change_edge}] \
        $change_down [expr {$change_down + $change_edge}]]
    lassign $times t0 t1 t2 t3
    set lines {}
    foreach source [list vs$line vs${line}b] level {$&supply -$&supply} {
        lappend lines [format "alter @%s\[pwl\] = \[ 0 0 %.9g 0 %.9g %s %.9g %s %.9g 0 \]" \
            $source $t0 $t1 $level $t2 $level $t3]
    }
    join $lines \n
}

set change_vectors {
    let mid_diff = (i(v.xdut.vmidp) - i(v.xdut.vmidn)) / 2
    let mid_cm   = (i(v.xdut.vmidp) + i(v.xdut.vmidn)) / 2
    let out_diff = (i(voutp) - i(voutn)) / 2
    let out_cm   = (i(voutp) + i(voutn)) / 2
}
set saved "save v.xdut.vmidp#branch v.xdut.vmidn#branch voutp#branch voutn#branch"
set control [list "alterparam acin = 0" "option method=gear"]
foreach {stage line} {coarse c fine f2} {
    lappend control [stage_word_lines 0 0] reset "alter idiff dc = 2e-6" \
        [line_change_lines $line] $saved \
        [format "tran %.9g %.9g 0 %.9g" 0.2e-9 $change_stop 0.2e-9] \
        [string trim $change_vectors] "wrdata change_$stage.txt mid_diff mid_cm out_diff out_cm" \
        destroy
}
trim::simulate $run stage_changes [stage_deck "Ascrel model bench: stage word changes" \
    [join $control \n]]

# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
# Columns of each stage word's response and its value at 100 kHz
foreach word $response_words {
    lassign $word coarse fine
    lassign [checked {modelfit::read_response [file join $run ac_${coarse}_${fine}.txt] 14}] \
        freqs columns
    set response($coarse,$fine) [list $freqs $columns]
    set low($coarse,$fine) [lmap column $columns {lindex $column 0}]
}

proc stage_pole {coarse fine column} {
    global response
    lassign $response($coarse,$fine) freqs columns
    checked {modelfit::pole_hz $freqs [lindex $columns $column]}
}

# Two poles of a stage transfer and the branches of its input, from the
# real part at column and the imaginary part beside it
proc stage_dynamics {coarse fine transfer impedance} {
    global response transfer_fmax impedance_fmax
    lassign $response($coarse,$fine) freqs columns
    set poles [checked {modelfit::two_poles $freqs [lindex $columns $transfer] \
        [lindex $columns $transfer+1] $transfer_fmax}]
    set input [checked {modelfit::pole_zero $freqs [lindex $columns $impedance] \
        [lindex $columns $impedance+1] $impedance_fmax}]
    set branch [checked {modelfit::input_branch {*}[lrange $input 0 2]}]
    dict create tau_a [lindex $poles 1] tau_x [lindex $poles 2] residual [lindex $poles 3] \
        gx [lindex $branch 0] gl [lindex $branch 1] tl [lindex $branch 2] \
        input_residual [lindex $input 3]
}

# Per-bit terms {t0 t1 ...} of one fitted quantity over a stage's words
proc stage_terms {dynamics bits key} {
    checked {modelfit::bit_terms $bits [lmap fit $dynamics {dict get $fit $key}]}
}

# coarse stage gain: columns 0 to 2
set c_gain  [lindex $low(1,0) 0]
set c_x     [checked {modelfit::bit_x $c_gain}]
set c_wc    [checked {modelfit::bit_weight $c_gain 4}]
set c_gm_fb [lindex $low(0,0) 1]
set c_gm_c1 [lindex $low(1,0) 1]
set c_pole0 [stage_pole 0 0 0]
set c_pole1 [stage_pole 1 0 0]
set c_rin   [lindex $low(0,0) 2]

# fine stage gain: columns 3 to 5
set f_gm_fb [lindex $low(0,0) 4]
set f_pole0 [stage_pole 0 0 3]
foreach bit {0 1 2} fine {1 2 4} {
    set f_gain($bit) [lindex $low(0,$fine) 3]
    set f_x($bit)    [checked {modelfit::bit_x $f_gain($bit)}]
    set f_w($bit)    [checked {modelfit::bit_weight $f_gain($bit) 8}]
    set f_gm($bit)   [lindex $low(0,$fine) 4]
    set f_pole($bit) [stage_pole 0 $fine 3]
}
set f_rin [lindex $low(0,0) 5]

# coarse stage dynamics at both codes: columns 6 to 9
# C_A is taken at the model's own x of each word, so that the model gives
# the fitted node-A pole back with its fitted bit weights.
set c_words {{0 0} {1 0}}
set c_bits  {{0} {1}}
set c_dynamics {}
foreach word $c_words bits $c_bits {
    set fit [stage_dynamics {*}$word 6 8]
    set x [expr {$c_wc * [lindex $bits 0] / 4.0}]
    dict set fit ca [expr {$c_gm_fb * (1.0 - $x) * [dict get $fit tau_a]}]
    lappend c_dynamics $fit
}
lassign [stage_terms $c_dynamics $c_bits ca] c_ca0 c_cc1
lassign [stage_terms $c_dynamics $c_bits tau_x] c_tx0 c_txc1
lassign [stage_terms $c_dynamics $c_bits gl] c_gl0 c_glc1
lassign [stage_terms $c_dynamics $c_bits tl] c_tl0 c_tlc1
set c_gx [expr {[tcl::mathop::+ {*}[lmap fit $c_dynamics {dict get $fit gx}]] / 2.0}]

# fine stage dynamics at codes 0 to 6: columns 10 to 13
set f_codes {0 1 2 3 4 5 6}
set f_bits [lmap fine $f_codes {list [expr {$fine & 1}] [expr {($fine >> 1) & 1}] \
    [expr {$fine >> 2}]}]
set f_dynamics {}
foreach fine $f_codes bits $f_bits {
    set fit [stage_dynamics 0 $fine 10 12]
    lassign $bits e0 d1 d2
    set x [expr {($f_w(0) * $e0 + $f_w(1) * $d1 + $f_w(2) * $d2) / 8.0}]
    dict set fit ca [expr {$f_gm_fb * (1.0 - $x) * [dict get $fit tau_a]}]
    lappend f_dynamics $fit
}
lassign [stage_terms $f_dynamics $f_bits ca] f_ca0 f_cf(0) f_cf(1) f_cf(2)
lassign [stage_terms $f_dynamics $f_bits tau_x] f_tx0 f_txf(0) f_txf(1) f_txf(2)
lassign [stage_terms $f_dynamics $f_bits gl] f_gl0 f_glf(0) f_glf(1) f_glf(2)
lassign [stage_terms $f_dynamics $f_bits tl] f_tl0 f_tlf(0) f_tlf(1) f_tlf(2)
set f_gx [expr {[tcl::mathop::+ {*}[lmap fit $f_dynamics {dict get $fit gx}]] / 7.0}]

# The time constants must stay positive at every word, or the model's
# state equations have no meaning there.
foreach stage {coarse fine} terms [list [list $c_tx0 $c_txc1] \
        [list $f_tx0 $f_txf(0) $f_txf(1) $f_txf(2)]] loop [list [list $c_tl0 $c_tlc1] \
        [list $f_tl0 $f_tlf(0) $f_tlf(1) $f_tlf(2)]] bits [list $c_bits $f_bits] {
    foreach word $bits {
        foreach what {X-pole loop} values [list $terms $loop] {
            set value [lindex $values 0]
            foreach bit $word term [lrange $values 1 end] {
                set value [expr {$value + $bit * $term}]
            }
            if {$value <= 0.0} {
                puts stderr "model.tcl: the $stage $what time constant is $value s at bits $word"
                exit 1
            }
        }
    }
}

# Product of the two stage responses at maximum gain, the neighbour-loaded
# estimate of the macro bandwidth without the source fixture
lassign $response(1,0) freqs columns
set coarse_mags [lindex $columns 0]
set fine_mags   [lindex $response(0,6) 1 3]
set product [lmap c $coarse_mags f $fine_mags {expr {$c * $f}}]
set product_bw [checked {modelfit::pole_hz $freqs $product}]
set f_pole6 [stage_pole 0 6 3]

# output resistance
set c_rout [lindex [lindex [lindex [checked {modelfit::read_response \
    [file join $run rout_coarse.txt] 1}] 1] 0] 0]
set f_rout [lindex [lindex [lindex [checked {modelfit::read_response \
    [file join $run rout_fine.txt] 1}] 1] 0] 0]

# odd-order term from the DC sweep, printed only
# The follower loop holds the class-AB term down at DC, so this k3 comes out
# near zero and the two-tone fit below is the one that goes into the model.
foreach stage {coarse fine} iq [list $c_iq $f_iq] {
    lassign [checked {modelfit::read_response [file join $run sweep_$stage.txt] 1}] \
        inputs columns
    lassign [checked {modelfit::odd_fit $inputs [lindex $columns 0]}] a1 a3
    set k3_dc($stage) [checked {modelfit::k3_term $a1 $a3 $iq}]
}

# odd-order term from the two tones
# Products are read from 1 us on, two periods of the 1 MHz spacing. Only
# the magnitude is fitted, and k3 is taken positive. The products of both
# stages lie near quadrature to the tones, because the follower loop gain
# that holds the class-AB term down falls with frequency, and a memoryless
# term cannot give that phase. It is printed.
proc phasors {times values} {
    lmap frequency {5e6 6e6 4e6 7e6} {
        checked {modelfit::tone_phasor $times $values $frequency 1e-6 3e-6}
    }
}
foreach {stage input output} {coarse 0 1 fine 1 2} iq [list $c_iq $f_iq] {
    lassign [checked {modelfit::read_response [file join $run tones_$stage.txt] 3}] \
        times columns
    set at_input  [phasors $times [lindex $columns $input]]
    set at_output [phasors $times [lindex $columns $output]]
    lassign [checked {modelfit::im3_ratio $at_input $at_output}] ratio phase
    set tone_amplitude($stage) [expr {([measure::Magnitude [lindex $at_input 0]]
        + [measure::Magnitude [lindex $at_input 1]]) / 2.0}]
    set stage_im3($stage) [expr {20.0 * log10(abs($ratio))}]
    set im3_phase($stage) $phase
    set k3($stage) [checked {modelfit::k3_from_im3 $ratio $tone_amplitude($stage) $iq}]
}

# word change: tau from the differential output, qinj from the common mode
# Down changes are printed beside the fitted up changes. The transistors
# change the division at the stage output, ahead of the follower pole, so
# the whole moment of the output goes into tau and the model, which lets
# its gain through the pole, settles later by about 1/(2 pi f_p).
foreach {stage diff cm x1} [list coarse 0 1 $c_x fine 2 3 $f_x(2)] {
    lassign [checked {modelfit::read_response [file join $run change_$stage.txt] 4}] \
        times columns
    foreach direction {up down} edge [list $change_up $change_down] \
            stop [list $change_down $change_stop] from [list 0.0 $x1] to [list $x1 0.0] {
        set final [expr {$stop - $change_tail}]
        set moment [checked {modelfit::step_moment $times [lindex $columns $diff] \
            $edge $stop $final}]
        set charge [checked {modelfit::change_charge $times [lindex $columns $cm] \
            $edge $stop $final}]
        set change_moment($stage,$direction) $moment
        set change_charge($stage,$direction) $charge
        set tau($stage,$direction)  [checked {modelfit::change_tau $moment $from $to}]
        set qinj($stage,$direction) [checked {modelfit::injection $charge $from $to}]
    }
}

# ---------------------------------------------------------------------------
# Macro in transistors: every word, and two tones at maximum gain
# ---------------------------------------------------------------------------
set words {}
for {set coarse 0} {$coarse < 2} {incr coarse} {
    for {set fine 0} {$fine < 8} {incr fine} {
        lappend words [list $coarse $fine]
    }
}

set control {}
foreach word $words {
    lassign $word coarse fine
    lappend control [trim::ac_lines $code $coarse $fine macro_${coarse}_${fine}.txt "lin 1 1e5 1e5"]
}
trim::simulate $run macro [trim::macro_deck "Ascrel model bench: macro words" [join $control \n]]

# Signal of benches/im3.sp: 0.25 uA a side at 5 and 6 MHz
set tones {
isig5p  0 inp dc 0 sin(0  0.25u 5meg)
isig5n  0 inn dc 0 sin(0 -0.25u 5meg)
isig6p  0 inp dc 0 sin(0  0.25u 6meg)
isig6n  0 inn dc 0 sin(0 -0.25u 6meg)
}
set tone_lines [list [trim::word_lines $code 1 6] reset "option method=gear" \
    "save v.xload.vsensep#branch v.xload.vsensen#branch" "tran 1n 5u 0 2n" \
    "let out_diff = i(v.xload.vsensep) - i(v.xload.vsensen)" "wrdata @FILE@ out_diff"]
trim::simulate $run macro_tones [trim::macro_deck "Ascrel model bench: macro two tones" \
    [string map {@FILE@ macro_tones.txt} [join $tone_lines \n]] $tones]

proc im3_of {path} {
    set data [checked {measure::read_wrdata $path}]
    set time   [dict get $data scale]
    set output [lindex [dict get $data columns] 0]
    set amplitudes {}
    foreach frequency {4e6 5e6 6e6 7e6} {
        lappend amplitudes [checked {measure::tone_amplitude $time $output $frequency 2e-6 5e-6}]
    }
    lassign $amplitudes low first second high
    checked {measure::im3_dbc $first $second $low $high}
}
set macro_im3 [im3_of [file join $run macro_tones.txt]]

# ---------------------------------------------------------------------------
# Fitted parameters
# ---------------------------------------------------------------------------
figure code $code
figure coarse_wc        $c_wc
figure coarse_x         $c_x
figure coarse_iq_ua     [expr {1e6 * $c_iq}]
figure coarse_k3        $k3(coarse)
figure coarse_k3_dc     $k3_dc(coarse)
figure coarse_im3_dbc   $stage_im3(coarse) %.2f
figure coarse_im3_phase_deg $im3_phase(coarse) %.1f
figure coarse_tone_ua   [expr {1e6 * $tone_amplitude(coarse)}]
figure coarse_gm_fb_ms  [expr {1e3 * $c_gm_fb}]
figure coarse_gm_fb_code1_ms [expr {1e3 * $c_gm_c1}]
figure coarse_ca0_pf    [expr {1e12 * $c_ca0}]
figure coarse_cc1_pf    [expr {1e12 * $c_cc1}]
figure coarse_pole_code0_mhz [expr {1e-6 * $c_pole0}]
figure coarse_pole_code1_mhz [expr {1e-6 * $c_pole1}]
figure coarse_rin_ohm   $c_rin
figure coarse_vin_v     $c_vin
figure coarse_rout_kohm [expr {1e-3 * $c_rout}]
figure coarse_vout_v    $c_vout
figure coarse_icm_ua    [expr {1e6 * $c_icm}]
figure fine_w0          $f_w(0)
figure fine_w1          $f_w(1)
figure fine_w2          $f_w(2)
figure fine_iq_ua       [expr {1e6 * $f_iq}]
figure fine_k3          $k3(fine)
figure fine_k3_dc       $k3_dc(fine)
figure fine_im3_dbc     $stage_im3(fine) %.2f
figure fine_im3_phase_deg $im3_phase(fine) %.1f
figure fine_tone_ua     [expr {1e6 * $tone_amplitude(fine)}]
figure fine_gm_fb_ms    [expr {1e3 * $f_gm_fb}]
foreach bit {0 1 2} fine {1 2 4} {
    figure fine_gm_fb_code${fine}_ms [expr {1e3 * $f_gm($bit)}]
}
figure fine_ca0_pf      [expr {1e12 * $f_ca0}]
foreach bit {0 1 2} {
    figure fine_cf${bit}_pf [expr {1e12 * $f_cf($bit)}]
}
figure fine_pole_code0_mhz [expr {1e-6 * $f_pole0}]
foreach bit {0 1 2} fine {1 2 4} {
    figure fine_pole_code${fine}_mhz [expr {1e-6 * $f_pole($bit)}]
}
figure fine_pole_code6_mhz  [expr {1e-6 * $f_pole6}]
figure stage_product_bw_mhz [expr {1e-6 * $product_bw}]

# fitted poles and input branches of every stage word
foreach stage {coarse fine} codes [list {0 1} $f_codes] dynamics [list $c_dynamics $f_dynamics] {
    set worst 0.0
    set worst_input 0.0
    foreach stage_code $codes fit $dynamics {
        figure ${stage}_tau_a_code${stage_code}_ns [expr {1e9 * [dict get $fit tau_a]}]
        figure ${stage}_tau_x_code${stage_code}_ns [expr {1e9 * [dict get $fit tau_x]}]
        figure ${stage}_loop_ms_code${stage_code}  [expr {1e3 * [dict get $fit gl]}]
        figure ${stage}_loop_tau_code${stage_code}_ns [expr {1e9 * [dict get $fit tl]}]
        set worst [expr {max($worst, [dict get $fit residual])}]
        set worst_input [expr {max($worst_input, [dict get $fit input_residual])}]
    }
    figure ${stage}_transfer_residual $worst
    figure ${stage}_input_residual    $worst_input
}
figure coarse_tx0_ns  [expr {1e9 * $c_tx0}]
figure coarse_txc1_ns [expr {1e9 * $c_txc1}]
figure coarse_gx_ms   [expr {1e3 * $c_gx}]
figure coarse_gl0_ms  [expr {1e3 * $c_gl0}]
figure coarse_glc1_ms [expr {1e3 * $c_glc1}]
figure coarse_tl0_ns  [expr {1e9 * $c_tl0}]
figure coarse_tlc1_ns [expr {1e9 * $c_tlc1}]
figure fine_tx0_ns    [expr {1e9 * $f_tx0}]
figure fine_gx_ms     [expr {1e3 * $f_gx}]
figure fine_gl0_ms    [expr {1e3 * $f_gl0}]
figure fine_tl0_ns    [expr {1e9 * $f_tl0}]
foreach bit {0 1 2} {
    figure fine_txf${bit}_ns [expr {1e9 * $f_txf($bit)}]
    figure fine_glf${bit}_ms [expr {1e3 * $f_glf($bit)}]
    figure fine_tlf${bit}_ns [expr {1e9 * $f_tlf($bit)}]
}
figure fine_rin_ohm     $f_rin
figure fine_vin_v       $f_vin
figure fine_rout_kohm   [expr {1e-3 * $f_rout}]
figure fine_vout_v      $f_vout
figure fine_icm_ua      [expr {1e6 * $f_icm}]
figure pin_width_v      $pin_width
foreach stage {coarse fine} {
    foreach direction {up down} {
        figure ${stage}_moment_${direction}_ns [expr {1e9 * $change_moment($stage,$direction)}]
        figure ${stage}_charge_${direction}_fc [expr {1e15 * $change_charge($stage,$direction)}]
        figure ${stage}_tau_${direction}_ns    [expr {1e9 * $tau($stage,$direction)}]
        figure ${stage}_qinj_${direction}_fc   [expr {1e15 * $qinj($stage,$direction)}]
    }
}
puts "tau and qinj of both models are fitted from the change up"
puts "gain fit words (coarse fine): [join $fit_words {, }]"
puts "response fit words (coarse fine): [join $response_words {, }]"
figure fit_words [llength $fit_words]

# ---------------------------------------------------------------------------
# Model cascade
# ---------------------------------------------------------------------------
foreach module {coarse_stage fine_stage} {
    set path [file join $root build model $module.osdi]
    if {![file isfile $path]} {
        puts stderr "model.tcl: $path is missing, run make model"
        exit 1
    }
}

set params [dict create \
    coarse_wc    $c_wc      coarse_iq    $c_iq      coarse_k3    $k3(coarse) \
    coarse_gm_fb $c_gm_fb   coarse_ca0   $c_ca0     coarse_cc1   $c_cc1 \
    coarse_tx0   $c_tx0     coarse_txc1  $c_txc1    coarse_gx    $c_gx \
    coarse_gl0   $c_gl0     coarse_glc1  $c_glc1    coarse_tl0   $c_tl0 \
    coarse_tlc1  $c_tlc1    coarse_vin   $c_vin     coarse_rout  $c_rout \
    coarse_vout  $c_vout    coarse_icm   $c_icm     coarse_tau   $tau(coarse,up) \
    coarse_qinj  $qinj(coarse,up)                   coarse_vsw   $pin_width \
    fine_w0      $f_w(0)    fine_w1      $f_w(1)    fine_w2      $f_w(2) \
    fine_iq      $f_iq      fine_k3      $k3(fine)  fine_gm_fb   $f_gm_fb \
    fine_ca0     $f_ca0     fine_cf0     $f_cf(0)   fine_cf1     $f_cf(1) \
    fine_cf2     $f_cf(2)   fine_tx0     $f_tx0     fine_txf0    $f_txf(0) \
    fine_txf1    $f_txf(1)  fine_txf2    $f_txf(2)  fine_gx      $f_gx \
    fine_gl0     $f_gl0     fine_glf0    $f_glf(0)  fine_glf1    $f_glf(1) \
    fine_glf2    $f_glf(2)  fine_tl0     $f_tl0     fine_tlf0    $f_tlf(0) \
    fine_tlf1    $f_tlf(1)  fine_tlf2    $f_tlf(2)  fine_vin     $f_vin \
    fine_rout    $f_rout    fine_vout    $f_vout    fine_icm     $f_icm \
    fine_tau     $tau(fine,up)                      fine_qinj    $qinj(fine,up) \
    fine_vsw     $pin_width]
set param_file [checked {model::write_params [file join $run params.inc] $params}]

set output "i(v.xload.vsensep) - i(v.xload.vsensen)"
set control [list "save v.xload.vsensep#branch v.xload.vsensen#branch"]
foreach word $words {
    lassign $word coarse fine
    lappend control [model::word_lines $coarse $fine] "ac lin 1 1e5 1e5" \
        "let gain = mag($output)" "wrdata model_${coarse}_${fine}.txt gain" destroy
}
lappend control [model::word_lines 1 6] "ac dec 40 1e5 1e9" \
    "let gain = mag($output)" "wrdata model_bw.txt gain" destroy
lappend control "option method=gear" "tran 1n 5u 0 2n" "let out_diff = $output" \
    "wrdata model_tones.txt out_diff" destroy
checked {model::simulate $run model [model::deck $param_file [join $control \n]]}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------
proc gain_db {path} {
    lassign [checked {modelfit::read_response $path 1}] freqs columns
    set gain [lindex $columns 0 0]
    if {$gain <= 0.0} {
        puts stderr "model.tcl: no gain in $path"
        exit 1
    }
    expr {20.0 * log10($gain)}
}

set model_db {}
set macro_db {}
foreach word $words {
    lassign $word coarse fine
    lappend model_db [gain_db [file join $run model_${coarse}_${fine}.txt]]
    lappend macro_db [gain_db [file join $run macro_${coarse}_${fine}.txt]]
}
lassign [checked {modelfit::gain_errors $model_db $macro_db}] errors worst

set unfit_model {}
set unfit_macro {}
foreach word $words model $model_db macro $macro_db {
    if {$word ni $fit_words} {
        lappend unfit_model $model
        lappend unfit_macro $macro
    }
}
lassign [checked {modelfit::gain_errors $unfit_model $unfit_macro}] -> unfit_worst

lassign [checked {modelfit::read_response [file join $run model_bw.txt] 1}] freqs columns
set model_bw_mhz [expr {[checked {measure::bandwidth_3db $freqs [lindex $columns 0]}] / 1e6}]
set model_im3 [im3_of [file join $run model_tones.txt]]

# The locked row's wording counts the 14 gain words. This figure is the worst
# over all 16 pin words, fine code 7 included, so the decoder's clamp is
# compared as well.
figure gain_error_max_db [lindex $worst 0]
figure gain_error_unfit_max_db [lindex $unfit_worst 0]
lassign [lindex $words [lindex $worst 1]] coarse fine
figure worst_coarse $coarse
figure worst_fine   $fine
foreach word $words model $model_db macro $macro_db {
    lassign $word coarse fine
    figure model_${coarse}_${fine}_db $model
    figure macro_${coarse}_${fine}_db $macro
}
figure model_bw_mhz $model_bw_mhz
figure macro_bw_mhz $macro_bw_mhz
figure bw_error_pct [expr {100.0 * abs($model_bw_mhz - $macro_bw_mhz) / $macro_bw_mhz}] %.3f
figure model_im3_dbc $model_im3 %.2f
figure macro_im3_dbc $macro_im3 %.2f
