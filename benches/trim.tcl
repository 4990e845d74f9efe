# Production trim: successive search on the model, transistors at the codes within its bound
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require model

set root [pwd]
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner_temp $env(SIGNOFF_TEMP)
set target 2.0e6

# The tester searches on FOUT's period with TM on. FOUT is 16 periods of Vo1 (the
# testmode row holds it there), so we search on the model's Vo1 and run the
# transistors TM off, where a run costs about a quarter of a TM-on one.
# Every run counts whole cycles from 15 us. Candidates at the corner run to 31 us,
# so that the one kept gives the trimmed rows; the 27 C ones stop at 18 us.
set start 15e-6
set room_stop 18e-6
set final_stop 31e-6
set transistor_runs 0

# header with the temperature replaced, for the 27 C trim
proc header_at {temp} {
    global env work
    set handle [open $env(SIGNOFF_HEADER) r]
    set text [read $handle]
    close $handle
    if {![regsub -line {^\.temp .*$} $text ".temp $temp" text]} {
        error "no .temp line in the header"
    }
    set path [file join $work header_$temp.spice]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Every run reads the harness and its includes from the work tree, so an edit during
# the trim would mix two circuits. We keep their text and compare it before the figures.
proc harness_text {} {
    global root
    set text {}
    set paths [list benches/harness.inc]
    set handle [open [file join $root benches harness.inc] r]
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line - path]} {
            lappend paths $path
        }
    }
    close $handle
    foreach path $paths {
        set handle [open [file join $root $path] r]
        dict set text $path [read $handle]
        close $handle
    }
    return $text
}

# Model frequencies of several codes, side by side
proc model_frequencies {key codes} {
    global work vdd cards start final_stop
    set channels {}
    foreach code $codes {
        dict set channels $code [model::model_run [file join $work $key model_code$code] \
            [dict get $cards $key] $vdd $code $final_stop]
    }
    set result {}
    dict for {code channel} $channels {
        dict set result $code [model::frequency [model::finish $channel wave.txt] $start]
    }
    return $result
}

# 6-bit successive search on the model: keep a bit while the frequency stays at or under target
proc model_search {key} {
    global target
    set code 0
    set seen {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set frequency [dict get [model_frequencies $key $trial] $trial]
        dict set seen $trial $frequency
        puts [format "model_%s_code%d_mhz = %.6g" $key $trial [expr {$frequency / 1e6}]]
        if {$frequency <= $target} {
            set code $trial
        }
    }
    return $code
}

# Transistor runs of several codes, side by side: key -> code -> {channel stop}
proc transistor_start {key codes} {
    global work env headers transistor_runs final_stop room_stop
    set stop [expr {$key eq "corner" ? $final_stop : $room_stop}]
    set signals [expr {$key eq "corner" ? "v(vo1) v(vo2)" : "v(vo1)"}]
    set channels {}
    foreach code $codes {
        incr transistor_runs
        dict set channels $code [model::transistor_run [file join $work $key transistor_code$code] \
            [dict get $headers $key] $env(SIGNOFF_NETLIST) $code $stop $signals]
    }
    return $channels
}

proc transistor_finish {key channels} {
    global measured start
    dict for {code channel} $channels {
        set frequency [model::frequency [model::finish $channel wave.txt] $start]
        dict set measured $key $code $frequency
        puts [format "transistor_%s_code%d_mhz = %.6g" $key $code [expr {$frequency / 1e6}]]
    }
}

set harness [harness_text]

if {[catch {
    # trims: the corner itself and, away from 27 C, the same die trimmed at 27 C
    set headers [dict create corner [header_at $corner_temp]]
    if {$corner_temp != 27} {
        dict set headers room [header_at 27]
    }

    # model parameters from the blocks at each temperature, side by side
    set characterising {}
    dict for {key header} $headers {
        set card [file join $work siaquad_$key.mod]
        set command [list tclsh [file join $root scripts model card.tcl] [file join $work $key blocks] \
            $header $env(SIGNOFF_NETLIST) $vdd $card]
        dict set characterising $key [open "|$command 2>@1" r]
    }
    set cards {}
    dict for {key channel} $characterising {
        set output [read $channel]
        if {[catch {close $channel} message]} {
            error "characterisation at $key failed: $output $message"
        }
        set handle [open [file join $work siaquad_$key.mod] r]
        dict set cards $key [read $handle]
        close $handle
    }

    # model search, then the transistors at the pick give the model's error there
    set measured {}
    set picks {}
    set first {}
    dict for {key header} $headers {
        dict set picks $key [model_search $key]
        puts "model_${key}_pick = [dict get $picks $key]"
        dict set first $key [transistor_start $key [dict get $picks $key]]
    }
    dict for {key channels} $first {
        transistor_finish $key $channels
    }

    # The bound is the model's error at the pick plus half the largest model step
    # around it. Every code whose model frequency lies within it of the target runs.
    set second {}
    dict for {key header} $headers {
        set pick [dict get $picks $key]
        set near {}
        for {set code [expr {max($pick - 4, 0)}]} {$code <= min($pick + 4, 63)} {incr code} {
            lappend near $code
        }
        set model_f [model_frequencies $key $near]
        set error [expr {[dict get $measured $key $pick] / [dict get $model_f $pick] - 1.0}]
        set step 0.0
        foreach code [lrange $near 1 end] {
            set step [expr {max($step, abs([dict get $model_f $code] / [dict get $model_f [expr {$code - 1}]] - 1.0))}]
        }
        set bound [expr {abs($error) + 0.5 * $step}]
        puts [format "model_%s_error_pct = %.4g" $key [expr {100.0 * $error}]]
        puts [format "bound_%s_pct = %.4g" $key [expr {100.0 * $bound}]]
        set candidates {}
        foreach code $near {
            set corrected [expr {[dict get $model_f $code] * (1.0 + $error)}]
            if {abs($corrected / $target - 1.0) <= $bound && ![dict exists $measured $key $code]} {
                lappend candidates $code
            }
        }
        puts "candidates_$key = [llength $candidates]"
        dict set second $key [transistor_start $key $candidates]
    }
    dict for {key channels} $second {
        transistor_finish $key $channels
    }

    # nearest measured code at each temperature
    set trimmed {}
    dict for {key header} $headers {
        dict set trimmed $key [wave::nearest $target [dict get $measured $key]]
    }
    set pick [dict get $trimmed corner]
    puts "trim_code = $pick"

    # drift at the corner temperature with the code trimmed at 27 C
    if {[dict exists $headers room]} {
        set room_code [dict get $trimmed room]
        puts "room_code = $room_code"
        if {![dict exists $measured corner $room_code]} {
            transistor_finish corner [transistor_start corner $room_code]
        }
        set drift [expr {100.0 * ([dict get $measured corner $room_code] / [dict get $measured room $room_code] - 1.0)}]
    } else {
        set drift 0.0
    }
    puts [format "drift_pct = %.4g" $drift]

    # trimmed figures from the kept run at the corner
    dict for {path text} [harness_text] {
        if {$text ne [dict get $harness $path]} {
            error "$path changed during the trim, so its runs are not of one circuit"
        }
    }
    set figures f_mhz,phase_error_deg,thd_vo1_pct,thd_vo2_pct,amplitude_ratio,startup_us,amplitude_mv
    set record [file join $work corner transistor_code$pick wave.txt]
    puts [exec tclsh [file join $root benches post measure.tcl] $record -figures $figures]
    puts "transistor_runs = $transistor_runs"
} message]} {
    puts stderr "trim: $message"
    # stop the runs still going, so that a failed trim leaves no ngspice behind
    if {[info exists characterising]} {
        dict for {key channel} $characterising {
            catch {exec kill {*}[pid $channel]}
        }
    }
    model::stop_all
    exit 1
}
