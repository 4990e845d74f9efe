# Model runs outside CI: every code at every bank setting in both ranges (sweep), a
# long record at the model's trim (spectrum), the model's ends against the range rows
# (range), or the model against transistor runs at other codes, settings and in the
# 1.00 MHz range (compare)
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require model

set mode [lindex $argv 0]
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set output [file join [pwd] build model]
set target 2.0e6
set start 15e-6
set stop 31e-6
# eight model runs side by side
set width 8
# Sweep runs in each range: {first last time_step}, whole cycles counted from first.
# The 1.00 MHz range runs twice as long at twice the step, so its lowest frequency
# (0.59 MHz at slow, CB 3, code 0) still counts 18 cycles.
set sweep_ranges [dict create 0 [list $start $stop [model::time_step 0]] 1 [list 30e-6 62e-6 [model::time_step 1]]]

proc run_codes {codes card stop {cb 1} {rng 0} {time_step {}}} {
    global work vdd width
    set records {}
    while {[llength $codes] > 0} {
        set batch [lrange $codes 0 [expr {$width - 1}]]
        set codes [lrange $codes $width end]
        set channels {}
        foreach code $batch {
            dict set channels $code [model::model_run [file join $work model_cb${cb}_rng${rng}_code$code] \
                $card $vdd $code $stop 0 $time_step $cb $rng]
        }
        dict for {code channel} $channels {
            dict set records $code [model::finish $channel wave.txt]
        }
    }
    return $records
}

# A row's bound from the locked limits: {min|max value}
proc limit {row} {
    set handle [open signoff/siaquad.limits.toml r]
    set text [read $handle]
    close $handle
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        if {[regexp -line "^name = \"$row\"\$" $block] && [regexp -line {^(min|max) = (\S+)$} $block - bound value]} {
            return [list $bound $value]
        }
    }
    error "no row $row with a bound in signoff/siaquad.limits.toml"
}

# The coarse rule on the model, with every setting's ends printed
proc coarse {card rng} {
    global work vdd
    lassign [model::coarse_setting [file join $work coarse_rng$rng] $card $vdd $rng] cb frequencies
    dict for {setting pair} $frequencies {
        lassign $pair low high
        puts [format "model_rng%d_cb%d_f_code0_mhz = %.6g" $rng $setting [expr {$low / 1e6}]]
        puts [format "model_rng%d_cb%d_f_code63_mhz = %.6g" $rng $setting [expr {$high / 1e6}]]
    }
    puts "kept_cb_rng$rng = $cb"
    return [list $cb $frequencies]
}

if {[catch {
    file mkdir $output
    lassign [model::cached_card [file join $work blocks] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd] \
        card folder
    set handle [open [file join $output siaquad_$corner.mod] w]
    puts $handle "* Siaquad model card at $corner, written by benches/model_runs.tcl"
    puts $handle "* blocks characterised in $folder"
    puts -nonewline $handle $card
    close $handle

    switch -- $mode {
        sweep {
            # every setting in both ranges, a table each, then the kept 2.00 MHz
            # setting's table again under the corner's own name with its figures
            set kept [lindex [coarse $card 0] 0]
            coarse $card 1
            set codes {}
            for {set code 0} {$code < 64} {incr code} {
                lappend codes $code
            }
            foreach rng {0 1} {
                lassign [dict get $sweep_ranges $rng] first last time_step
                foreach cb {0 1 2 3} {
                    set frequencies {}
                    set path [file join $output sweep_${corner}_rng${rng}_cb$cb.txt]
                    set handle [open $path w]
                    puts $handle "code f_mhz amplitude_mv"
                    dict for {code data} [run_codes $codes $card $last $cb $rng $time_step] {
                        set frequency [model::frequency $data $first]
                        dict set frequencies $code $frequency
                        puts $handle [format "%d %.6f %.3f" $code [expr {$frequency / 1e6}] \
                            [expr {1e3 * [model::amplitude $data $first]}]]
                    }
                    close $handle
                    foreach code {0 63} {
                        puts [format "rng%d_cb%d_f_code%d_mhz = %.6g" $rng $cb $code \
                            [expr {[dict get $frequencies $code] / 1e6}]]
                    }
                    if {$rng == 0 && $cb == $kept} {
                        file copy -force $path [file join $output sweep_$corner.txt]
                        set kept_frequencies $frequencies
                    }
                }
            }

            set previous {}
            set largest 0.0
            set largest_at {}
            set monotonic 1
            dict for {code frequency} $kept_frequencies {
                if {$previous ne {}} {
                    set step [expr {$frequency / $previous - 1.0}]
                    if {$step <= 0} {
                        set monotonic 0
                    }
                    if {abs($step) > $largest} {
                        set largest [expr {abs($step)}]
                        set largest_at $code
                    }
                }
                set previous $frequency
            }
            # the step next to the target bounds the trimmed error at half its size
            set best [wave::nearest $target $kept_frequencies]
            set step_near 0.0
            foreach code [list $best [expr {$best + 1}]] {
                if {$code > 0 && $code < 64} {
                    set step [expr {[dict get $kept_frequencies $code] / [dict get $kept_frequencies [expr {$code - 1}]] - 1.0}]
                    set step_near [expr {max($step_near, abs($step))}]
                }
            }
            puts [format "f_code0_mhz = %.6g" [expr {[dict get $kept_frequencies 0] / 1e6}]]
            puts [format "f_code63_mhz = %.6g" [expr {[dict get $kept_frequencies 63] / 1e6}]]
            puts [format "largest_step_pct = %.4g" [expr {100.0 * $largest}]]
            puts "largest_step_at_code = $largest_at"
            puts "nearest_code = $best"
            puts [format "step_near_target_pct = %.4g" [expr {100.0 * $step_near}]]
            puts "monotonic = $monotonic"
        }
        spectrum {
            # the model's own trim, then 240 cycles after 20 us of settling
            set cb [lindex [coarse $card 0] 0]
            set codes {}
            for {set code 0} {$code < 64} {incr code} {
                lappend codes $code
            }
            set best {}
            dict for {code data} [run_codes $codes $card $stop $cb] {
                set frequency [model::frequency $data $start]
                if {$best eq {} || abs($frequency - $target) < abs($best_f - $target)} {
                    set best $code
                    set best_f $frequency
                }
            }
            set long_stop [expr {20e-6 + 240.0 / $best_f}]
            set data [dict get [run_codes [list $best] $card $long_stop $cb] $best]
            file copy -force [file join $work model_cb${cb}_rng0_code$best wave.txt] [file join $output spectrum_$corner.txt]
            puts "cb = $cb"
            puts "code = $best"
            puts [format "f_mhz = %.6g" [expr {[model::frequency $data 20e-6] / 1e6}]]
            puts [format "record_us = %.4g" [expr {$long_stop * 1e6}]]
        }
        range {
            # the model's ends at its coarse setting against the specification's range rows
            lassign [coarse $card 0] cb frequencies
            foreach {row code index} {frequency_code0 0 0 frequency_code63 63 1} {
                set frequency [expr {[lindex [dict get $frequencies $cb] $index] / 1e6}]
                puts [format "model_f_code%d_mhz = %.6g" $code $frequency]
                lassign [limit $row] bound value
                if {($bound eq "max" && $frequency > $value) || ($bound eq "min" && $frequency < $value)} {
                    lappend misses [format "the model puts code %d at %.4g MHz at %s, bank setting %d, past the %s limit of %s MHz" \
                        $code $frequency $corner $cb $row $value]
                }
            }
            # the misses go last on stdout, where a failed command's message is read
            if {[info exists misses]} {
                puts [join $misses "; "]
                exit 1
            }
        }
        compare {
            # transistors against the model away from the model bench's points: other
            # codes at the kept setting, the outer settings at code 32, and the
            # 1.00 MHz range at its own kept setting
            set kept [lindex [coarse $card 0] 0]
            set kept_high [lindex [coarse $card 1] 0]
            set points [list [list $kept 0 16] [list $kept 0 48] [list 0 0 32] [list 3 0 32] \
                [list $kept_high 1 0] [list $kept_high 1 32] [list $kept_high 1 63]]
            set transistors {}
            set models {}
            foreach point $points {
                lassign $point cb rng code
                lassign [model::window $rng] first last
                set name cb${cb}_rng${rng}_code$code
                dict set transistors $point [model::transistor_run [file join $work transistor_$name] \
                    $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $code $last v(vo1) 0 $cb $rng]
                dict set models $point [model::model_run [file join $work model_$name] $card $vdd $code $last 0 {} $cb $rng]
            }
            set path [file join $output compare_$corner.txt]
            set handle [open $path w]
            puts $handle "cb rng code model_mhz transistor_mhz error_pct"
            set worst {}
            foreach point $points {
                lassign $point cb rng code
                set first [lindex [model::window $rng] 0]
                set model_f [model::frequency [model::finish [dict get $models $point] wave.txt] $first]
                set transistor_f [model::frequency [model::finish [dict get $transistors $point] wave.txt] $first]
                set error [expr {100.0 * ($model_f / $transistor_f - 1.0)}]
                puts $handle [format "%d %d %d %.6f %.6f %.4f" $cb $rng $code [expr {$model_f / 1e6}] [expr {$transistor_f / 1e6}] $error]
                puts [format "error_cb%d_rng%d_code%d_pct = %.4g" $cb $rng $code $error]
                if {$worst eq {} || abs($error) > abs($worst)} {
                    set worst $error
                }
            }
            close $handle
            puts [format "error_pct = %.4g" $worst]
        }
        default {
            error "mode must be sweep, spectrum, range or compare"
        }
    }
} message]} {
    puts stderr "model_runs: $message"
    model::stop_all
    exit 1
}
