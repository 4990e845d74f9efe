# Model runs outside CI: every code (sweep), a long record at the model's trim (spectrum),
# or the model's ends against the range rows (range)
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

proc run_codes {codes card stop} {
    global work vdd width
    set records {}
    while {[llength $codes] > 0} {
        set batch [lrange $codes 0 [expr {$width - 1}]]
        set codes [lrange $codes $width end]
        set channels {}
        foreach code $batch {
            dict set channels $code [model::model_run [file join $work model_code$code] $card $vdd $code $stop]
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

if {[catch {
    file mkdir $output
    set parameters [model::characterise [file join $work blocks] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd]
    set card [model::card $parameters siaquad_card]
    set handle [open [file join $output siaquad_$corner.mod] w]
    puts $handle "* Siaquad model card at $corner, written by benches/model_runs.tcl"
    puts -nonewline $handle $card
    close $handle

    switch -- $mode {
        sweep {
            set codes {}
            for {set code 0} {$code < 64} {incr code} {
                lappend codes $code
            }
            set records [run_codes $codes $card $stop]
            set path [file join $output sweep_$corner.txt]
            set handle [open $path w]
            puts $handle "code f_mhz amplitude_mv"
            set previous {}
            set largest 0.0
            set largest_at {}
            set monotonic 1
            foreach code $codes {
                set data [dict get $records $code]
                set frequency [model::frequency $data $start]
                puts $handle [format "%d %.6f %.3f" $code [expr {$frequency / 1e6}] [expr {1e3 * [model::amplitude $data $start]}]]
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
            close $handle
            # the step next to the target bounds the trimmed error at half its size
            set best {}
            foreach code $codes {
                set frequency [model::frequency [dict get $records $code] $start]
                if {$best eq {} || abs($frequency - $target) < abs($best_f - $target)} {
                    set best $code
                    set best_f $frequency
                }
            }
            set step_near 0.0
            foreach code [list $best [expr {$best + 1}]] {
                if {$code > 0 && $code < 64} {
                    set step [expr {[model::frequency [dict get $records $code] $start] / [model::frequency [dict get $records [expr {$code - 1}]] $start] - 1.0}]
                    set step_near [expr {max($step_near, abs($step))}]
                }
            }
            puts [format "f_code0_mhz = %.6g" [expr {[model::frequency [dict get $records 0] $start] / 1e6}]]
            puts [format "f_code63_mhz = %.6g" [expr {[model::frequency [dict get $records 63] $start] / 1e6}]]
            puts [format "largest_step_pct = %.4g" [expr {100.0 * $largest}]]
            puts "largest_step_at_code = $largest_at"
            puts "nearest_code = $best"
            puts [format "step_near_target_pct = %.4g" [expr {100.0 * $step_near}]]
            puts "monotonic = $monotonic"
        }
        spectrum {
            # the model's own trim, then 240 cycles after 20 us of settling
            set codes {}
            for {set code 0} {$code < 64} {incr code} {
                lappend codes $code
            }
            set best {}
            dict for {code data} [run_codes $codes $card $stop] {
                set frequency [model::frequency $data $start]
                if {$best eq {} || abs($frequency - $target) < abs($best_f - $target)} {
                    set best $code
                    set best_f $frequency
                }
            }
            set long_stop [expr {20e-6 + 240.0 / $best_f}]
            set data [dict get [run_codes [list $best] $card $long_stop] $best]
            file copy -force [file join $work model_code$best wave.txt] [file join $output spectrum_$corner.txt]
            puts "code = $best"
            puts [format "f_mhz = %.6g" [expr {[model::frequency $data 20e-6] / 1e6}]]
            puts [format "record_us = %.4g" [expr {$long_stop * 1e6}]]
        }
        range {
            # the model's ends against the specification's range rows
            set records [run_codes {0 63} $card $stop]
            foreach {row code} {frequency_code0 0 frequency_code63 63} {
                set frequency [expr {[model::frequency [dict get $records $code] $start] / 1e6}]
                puts [format "model_f_code%d_mhz = %.6g" $code $frequency]
                lassign [limit $row] bound value
                if {($bound eq "max" && $frequency > $value) || ($bound eq "min" && $frequency < $value)} {
                    lappend misses [format "the model puts code %d at %.4g MHz at %s, past the %s limit of %s MHz" \
                        $code $frequency $corner $row $value]
                }
            }
            # the misses go last on stdout, where a failed command's message is read
            if {[info exists misses]} {
                puts [join $misses "; "]
                exit 1
            }
        }
        default {
            error "mode must be sweep, spectrum or range"
        }
    }
} message]} {
    puts stderr "model_runs: $message"
    model::stop_all
    exit 1
}
