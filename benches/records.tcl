# ---------------------------------------------------------------------------
# records.tcl   Record benches on the stage models, outside CI
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim_search.tcl]
source [file join $root tcl model_deck.tcl]

set run     [trim::require_env]
set records [file join $root build records]
set record  [lindex $argv 0]
if {[llength $argv] != 1 || $record ni {thd transfer spectrum agc}} {
    puts stderr "usage: tclsh benches/records.tcl thd|transfer|spectrum|agc"
    exit 1
}

set save   "save v.xload.vsensep#branch v.xload.vsensen#branch"
set output "i(v.xload.vsensep) - i(v.xload.vsensen)"
set common "(i(v.xload.vsensep) + i(v.xload.vsensen)) / 2"

proc figure {name value {format %.4g}} {
    puts [format "%s = $format" $name $value]
}

# A step that fails ends the bench with its message.
proc checked {script} {
    if {[catch {uplevel 1 $script} result]} {
        puts stderr "records.tcl: $result"
        exit 1
    }
    return $result
}

# ---------------------------------------------------------------------------
# Model bench runs
# ---------------------------------------------------------------------------

# Run folder of the model bench under build/records/NAME, at tt unless named
proc bench_folder {name {corner tt}} {
    global records
    set folder [file join $records $name spec model $corner]
    if {![file isfile [file join $folder command.log]]} {
        puts stderr "records.tcl: no model bench run in $folder"
        exit 1
    }
    return $folder
}

proc printed {folder} {
    set channel [open [file join $folder command.log] r]
    set figures {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

# params.inc that a model bench run left
proc params_file {name} {
    set path [file join [bench_folder $name] params.inc]
    if {![file isfile $path]} {
        puts stderr "records.tcl: the model bench left no $path"
        exit 1
    }
    return $path
}

# Whether a model bench run left fitted parameters
proc has_fit {name} {
    global records
    file isfile [file join $records $name spec model tt params.inc]
}

proc trim_code {name} {
    dict get [printed [bench_folder $name]] code
}

proc model_run {name params control} {
    global run
    checked {model::simulate $run $name [model::deck $params $control]}
}

proc waveform {file {column 0}} {
    global run
    set table [checked {measure::read_wrdata [file join $run $file]}]
    list [dict get $table scale] [lindex [dict get $table columns] $column]
}

proc write_csv {name header rows} {
    global records
    set channel [open [file join $records $name.csv] w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

# Two sine sources a side replace the tones of model_cascade.sp, amplitudes
# in A of differential input current
proc tone_lines {first_amplitude first_freq {second_amplitude 0} {second_freq 6e6}} {
    set lines {}
    foreach source {isig5 isig6} amplitude [list $first_amplitude $second_amplitude] \
            freq [list $first_freq $second_freq] {
        foreach side {p n} sign {1 -1} {
            lappend lines [format "alter @%s%s\[sin\] = \[ 0 %.6g %.6g \]" $source $side \
                [expr {$sign * $amplitude / 2.0}] $freq]
        }
    }
    join $lines \n
}

# Transistor macro deck at maximum gain, with a record's own sources
proc macro_run {name code elements control} {
    global run
    set deck [trim::macro_deck "Ascrel records: $name" \
        [join [list [trim::word_lines $code 1 6] $control] \n] $elements]
    trim::simulate $run $name $deck
}

# ---------------------------------------------------------------------------
# THD against amplitude at 10 MHz
# ---------------------------------------------------------------------------
proc record_thd {} {
    global save output
    set trims      {0 8 15}
    set amplitudes {0.05 0.1 0.15 0.2 0.3 0.4 0.5}
    set freq       10e6
    set settle     1e-6
    set cycles     10
    set harmonics  5
    set stop [expr {$settle + $cycles / $freq}]

    set rows {}
    # A trim whose model bench failed is left out, and that run fails the
    # records on its own.
    foreach trim $trims {
        if {![has_fit trim.$trim]} {
            puts stderr "records.tcl: no fitted parameters at trim $trim, left out"
            continue
        }
        figure fit_code_trim$trim [trim_code trim.$trim] %d
        set control [list $save [model::word_lines 1 6] "option reltol=1e-6"]
        foreach amplitude $amplitudes {
            set file thd_t${trim}_[expr {int(round($amplitude * 1000))}]na.txt
            lappend control [tone_lines [expr {$amplitude * 1e-6}] $freq] \
                "tran 0.1n $stop 0 0.1n" "let out_diff = $output" \
                "wrdata $file out_diff" destroy
        }
        model_run thd_t$trim [params_file trim.$trim] [join $control \n]

        foreach amplitude $amplitudes {
            set nanoamperes [expr {int(round($amplitude * 1000))}]
            lassign [waveform thd_t${trim}_${nanoamperes}na.txt] times values
            set thd [checked {measure::thd_db $times $values $freq $settle $cycles $harmonics}]
            figure thd_trim${trim}_${nanoamperes}na_db $thd %.2f
            lappend rows [list $trim $amplitude [format %.2f $thd]]
        }
    }
    if {![llength $rows]} {
        puts stderr "records.tcl: no trim had fitted parameters"
        exit 1
    }
    write_csv thd_amplitude trim,amplitude_ua,thd_db $rows

    # transistors at the picked trim and 0.5 uA
    set code [trim_code model.tt]
    set transistor_settle 1.5e-6
    set transistor_stop [expr {$transistor_settle + $cycles / $freq}]
    set elements [join [list \
        "isigp 0 inp dc 0 sin(0  0.25u 10meg)" \
        "isign 0 inn dc 0 sin(0 -0.25u 10meg)"] \n]
    macro_run macro_thd $code $elements [join [list "option method=gear" $save \
        "tran 0.2n $transistor_stop 0 0.2n" "let out_diff = $output" \
        "wrdata macro_thd.txt out_diff"] \n]
    lassign [waveform macro_thd.txt] times values
    figure macro_trim $code %d
    figure macro_thd_500na_db [checked {measure::thd_db $times $values $freq \
        $transistor_settle $cycles $harmonics}] %.2f
}

# ---------------------------------------------------------------------------
# DC transfer at maximum gain
# ---------------------------------------------------------------------------
# Inputs are differential, I(INP) - I(INN), from -3 to 3 uA in 0.1 uA steps.
proc record_transfer {} {
    global run output
    set inputs {}
    for {set k -30} {$k <= 30} {incr k} {
        lappend inputs [expr {$k * 0.1e-6}]
    }

    # model: one operating point an input
    set control [list [model::word_lines 1 6]]
    set index 0
    foreach input $inputs {
        lappend control [format "alter isigp dc = %.6g" [expr {$input / 2.0}]] \
            [format "alter isign dc = %.6g" [expr {-$input / 2.0}]] op \
            "let out_diff = $output" "echo \"transfer $index \$&out_diff\"" destroy
        incr index
    }
    set log [model_run transfer [params_file model.tt] [join $control \n]]
    set channel [open $log r]
    set model [lrepeat [llength $inputs] {}]
    foreach line [split [read $channel] \n] {
        if {[regexp {^transfer (\d+) (\S+)$} $line -> index value]} {
            lset model $index $value
        }
    }
    close $channel
    if {[lsearch -exact $model {}] >= 0} {
        puts stderr "records.tcl: the model transfer misses points, see $log"
        exit 1
    }

    # transistors: idiff drives half the differential input into each pin
    set code [trim_code model.tt]
    macro_run macro_transfer $code "idiff inn inp dc 0" [join [list \
        "dc idiff -1.5u 1.5u 0.05u" "let out_diff = $output" \
        "wrdata macro_transfer.txt out_diff"] \n]
    lassign [waveform macro_transfer.txt] halves macro
    if {[llength $macro] != [llength $inputs]} {
        puts stderr "records.tcl: [llength $macro] transistor points, [llength $inputs] expected"
        exit 1
    }

    set rows {}
    foreach input $inputs model_value $model macro_value $macro {
        lappend rows [list [format %.2f [expr {$input * 1e6}]] \
            [format %.4f [expr {$model_value * 1e6}]] [format %.4f [expr {$macro_value * 1e6}]]]
    }
    write_csv dc_transfer input_ua,model_ua,macro_ua $rows

    figure macro_trim $code %d
    foreach source {model macro} values [list $model $macro] {
        set result [checked {measure::compression_db $inputs $values}]
        figure ${source}_slope [dict get $result slope]
        figure ${source}_offset_ua [expr {1e6 * [dict get $result offset]}]
        figure ${source}_low_db [dict get $result low_db]
        figure ${source}_high_db [dict get $result high_db]
        figure ${source}_out_low_ua [expr {1e6 * [lindex $values 0]}]
        figure ${source}_out_high_ua [expr {1e6 * [lindex $values end]}]
    }
}

# ---------------------------------------------------------------------------
# Two-tone spectrum
# ---------------------------------------------------------------------------
# Both tones and their third-order products lie on bins of the 64 us record.
proc record_spectrum {} {
    global save output
    set first  1e6
    set second 1.125e6
    set amplitude 0.5e-6
    set settle 2e-6
    set length 64e-6
    set points 8192
    set shown  4e6
    set stop [expr {$settle + $length}]

    set control [list $save [model::word_lines 1 6] "option reltol=1e-6" \
        [tone_lines $amplitude $first $amplitude $second] \
        "tran 1n $stop 0 1n" "let out_diff = $output" "wrdata spectrum.txt out_diff"]
    model_run spectrum [params_file model.tt] [join $control \n]
    lassign [waveform spectrum.txt] times values
    set result [checked {measure::spectrum $times $values $settle $stop $points}]
    set freqs [dict get $result freqs]
    set amplitudes [dict get $result amplitudes]

    set resolution [lindex $freqs 1]
    foreach name {low first second high} freq \
            [list [expr {2 * $first - $second}] $first $second [expr {2 * $second - $first}]] {
        set level($name) [lindex $amplitudes [expr {int(round($freq / $resolution))}]]
    }
    set carrier [expr {max($level(first), $level(second))}]

    set rows {}
    foreach freq $freqs amplitude $amplitudes {
        if {$freq > $shown} {
            break
        }
        set dbc [expr {$amplitude > 0.0 ? 20.0 * log10($amplitude / $carrier) : -400.0}]
        lappend rows [list [format %.6f [expr {$freq * 1e-6}]] \
            [format %.6g [expr {$amplitude * 1e6}]] [format %.2f $dbc]]
    }
    write_csv spectrum freq_mhz,amplitude_ua,level_dbc $rows

    figure tone_1000khz_ua [expr {1e6 * $level(first)}]
    figure tone_1125khz_ua [expr {1e6 * $level(second)}]
    figure im3_875khz_ua [expr {1e6 * $level(low)}]
    figure im3_1250khz_ua [expr {1e6 * $level(high)}]
    figure im3_dbc [checked {measure::im3_dbc $level(first) $level(second) \
        $level(low) $level(high)}] %.2f
    figure bin_khz [expr {$resolution * 1e-3}]
}

# ---------------------------------------------------------------------------
# Gain control sequence under a tone
# ---------------------------------------------------------------------------
set agc_words {{0 0} {0 3} {1 3} {1 6} {1 2} {0 2} {1 5} {0 0}}

# Settling to 1 % of the final amplitude, fitted over the last period before
# the next change, and the common-mode charge in the 100 ns after the edge
# against the mean over that period.
proc change_figures {times difference common edge next} {
    set settle [checked {measure::tone_settle $times $difference 1e6 $edge $next 1 0.01}]
    lassign [checked {measure::edge_charge $times $common $edge 100e-9 \
        [expr {$next - 1e-6}] $next}] charge peak
    list $settle $charge $peak
}

proc record_agc {} {
    global save output common agc_words
    set amplitude 0.5e-6
    set start 2e-6
    set gap   3e-6
    set times {}
    for {set k 1} {$k < [llength $agc_words]} {incr k} {
        lappend times [expr {$start + ($k - 1) * $gap}]
    }
    set stop [expr {[lindex $times end] + $gap}]

    set control [list $save [checked {model::sequence_lines $agc_words $times}] \
        [tone_lines $amplitude 1e6] "tran 0.2n $stop 0 0.2n" \
        "let out_diff = $output" "let out_cm = $common" "wrdata agc.txt out_diff out_cm"]
    model_run agc [params_file model.tt] [join $control \n]
    lassign [waveform agc.txt 0] wave difference
    lassign [waveform agc.txt 1] wave common_mode

    set rows {}
    set index 0
    foreach edge $times {
        set next [expr {min($edge + $gap, [lindex $wave end])}]
        lassign [change_figures $wave $difference $common_mode $edge $next] settle charge peak
        set from [join [lindex $agc_words $index] /]
        set to   [join [lindex $agc_words $index+1] /]
        set tag  [string map {/ _} "${from}_to_$to"]
        figure model_settle_${tag}_ns [expr {$settle * 1e9}]
        figure model_charge_${tag}_fc [expr {$charge * 1e15}]
        figure model_peak_${tag}_ua [expr {$peak * 1e6}]
        lappend rows [list model $from $to [format %.3f [expr {$edge * 1e6}]] \
            [format %.2f [expr {$settle * 1e9}]] [format %.4g [expr {$charge * 1e15}]] \
            [format %.4g [expr {$peak * 1e6}]]]
        incr index
    }

    # transistors: coarse up at fine 3, the coarse pin stepped by a PWL source
    set code [trim_code model.tt]
    set edge 1.5e-6
    set next [expr {$edge + 2e-6}]
    set deck [trim::macro_deck "Ascrel records: macro word change" [join [list \
        [trim::word_lines $code 0 3] "option method=gear" $save \
        "tran 0.2n $next 0 0.2n" "let out_diff = $output" "let out_cm = $common" \
        "wrdata macro_agc.txt out_diff out_cm"] \n] [join [list \
        "isigp 0 inp dc 0 sin(0  0.25u 1meg)" \
        "isign 0 inn dc 0 sin(0 -0.25u 1meg)"] \n]]
    set pin [format "vcoarse coarse_d 0   pwl(0 0 %.9g 0 %.9g {vdd})" $edge \
        [expr {$edge + 0.1e-9}]]
    set count [regsub -line {^vcoarse .*$} $deck $pin deck]
    if {$count != 1} {
        puts stderr "records.tcl: $count coarse pin sources in the macro deck, 1 expected"
        exit 1
    }
    trim::simulate $::run macro_agc $deck
    lassign [waveform macro_agc.txt 0] wave difference
    lassign [waveform macro_agc.txt 1] wave common_mode
    lassign [change_figures $wave $difference $common_mode $edge $next] settle charge peak
    figure macro_trim $code %d
    figure macro_settle_0_3_to_1_3_ns [expr {$settle * 1e9}]
    figure macro_charge_0_3_to_1_3_fc [expr {$charge * 1e15}]
    figure macro_peak_0_3_to_1_3_ua [expr {$peak * 1e6}]
    lappend rows [list macro 0/3 1/3 [format %.3f [expr {$edge * 1e6}]] \
        [format %.2f [expr {$settle * 1e9}]] [format %.4g [expr {$charge * 1e15}]] \
        [format %.4g [expr {$peak * 1e6}]]]
    write_csv agc_changes source,from,to,edge_us,settle_ns,cm_charge_fc,cm_peak_ua $rows
}

record_$record
