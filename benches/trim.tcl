# Production trim in both ranges: coarse setting and successive search on the model,
# then the transistors at the codes within its bound
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require model
source [file join [file dirname [file normalize [info script]]] post oscillator.tcl]

set root [pwd]
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner_temp $env(SIGNOFF_TEMP)
set enable 1e-6

# The tester searches on FOUT's period with TM on. FOUT is 16 periods of Vo1 (the
# testmode row holds it there), so we search on the model's Vo1 and run the
# transistors TM off, where a run costs about a quarter of a TM-on one.
# Candidates at the corner run long enough that the one kept gives the trimmed
# rows; the 27 C runs, the neighbours and the ratio run stop early. Frequencies
# count whole cycles from start, the rows' figures from settled. The 1.00 MHz
# range runs twice as long at twice the step.
set ranges {
    0 {target 2.0e6 start 15e-6 settled 20e-6 stop 31e-6 short 18e-6 suffix ""}
    1 {target 1.0e6 start 26e-6 settled 30e-6 stop 50e-6 short 36e-6 suffix _1m}
}
set transistor_runs 0

proc range_value {range name} {
    global ranges
    return [dict get $ranges $range $name]
}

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

# Model frequencies of several codes at one setting, side by side
proc model_frequencies {key range setting codes} {
    global work vdd cards
    set channels {}
    foreach code $codes {
        dict set channels $code [model::model_run [file join $work $key r$range model_cb${setting}_code$code] \
            [dict get $cards $key] $vdd $code [range_value $range stop] 0 {} $setting $range]
    }
    set result {}
    dict for {code channel} $channels {
        dict set result $code [model::frequency [model::finish $channel wave.txt] [range_value $range start]]
    }
    return $result
}

# Coarse rule on the model, with every setting's ends printed
proc model_setting {key range} {
    global work vdd cards
    lassign [model::coarse_setting [file join $work $key r$range coarse] [dict get $cards $key] $vdd $range] \
        setting frequencies
    dict for {cb pair} $frequencies {
        foreach code {0 63} frequency $pair {
            puts [format "model_%s%s_cb%d_code%d_mhz = %.6g" $key [range_value $range suffix] $cb $code [expr {$frequency / 1e6}]]
        }
    }
    return $setting
}

# 6-bit successive search on the model: keep a bit while the frequency stays at or under target
proc model_search {key range setting} {
    set target [range_value $range target]
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set frequency [dict get [model_frequencies $key $range $setting $trial] $trial]
        puts [format "model_%s%s_code%d_mhz = %.6g" $key [range_value $range suffix] $trial [expr {$frequency / 1e6}]]
        if {$frequency <= $target} {
            set code $trial
        }
    }
    return $code
}

# Transistor runs, side by side: a list of {key range setting code length}, where
# length is stop (corner candidates, with both outputs saved) or short.
# Returns run -> {channel folder}.
proc transistor_start {runs} {
    global work env headers transistor_runs
    set started {}
    foreach run $runs {
        lassign $run key range setting code length
        incr transistor_runs
        set signals [expr {$length eq "stop" ? "v(vo1) v(vo2)" : "v(vo1)"}]
        set folder [file join $work $key r$range transistor_cb${setting}_code${code}_$length]
        set channel [model::transistor_run $folder [dict get $headers $key] $env(SIGNOFF_NETLIST) \
            $code [range_value $range $length] $signals 0 $setting $range]
        dict set started $run [list $channel $folder]
    }
    return $started
}

# measured: key -> range -> setting -> code -> frequency; records: the long runs' files
proc transistor_finish {started} {
    global measured records
    dict for {run pair} $started {
        lassign $run key range setting code length
        lassign $pair channel folder
        set frequency [model::frequency [model::finish $channel wave.txt] [range_value $range start]]
        if {$length eq "stop"} {
            dict set records $key $range $setting $code [file join $folder wave.txt]
        }
        if {![dict exists $measured $key $range $setting $code] || $length eq "stop"} {
            dict set measured $key $range $setting $code $frequency
        }
        puts [format "transistor_%s%s_cb%d_code%d_mhz = %.6g" $key [range_value $range suffix] $setting $code [expr {$frequency / 1e6}]]
    }
}

proc run_and_finish {runs} {
    transistor_finish [transistor_start $runs]
}

proc frequency_of {key range setting code} {
    global measured
    return [dict get $measured $key $range $setting $code]
}

set harness [harness_text]

if {[catch {
    # cases: both ranges at the corner, and away from 27 C the 2.00 MHz trim at 27 C for the drift
    set headers [dict create corner [header_at $corner_temp]]
    set cases {{corner 0} {corner 1}}
    if {$corner_temp != 27} {
        dict set headers room [header_at 27]
        lappend cases {room 0}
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

    # coarse setting and search on the model, then the transistors at each pick
    set measured {}
    set records {}
    set picks {}
    set first {}
    foreach case $cases {
        lassign $case key range
        set setting [model_setting $key $range]
        set code [model_search $key $range $setting]
        dict set picks $case [list $setting $code]
        puts "model_${key}[range_value $range suffix]_setting = $setting"
        puts "model_${key}[range_value $range suffix]_code = $code"
        lappend first [list $key $range $setting $code [expr {$key eq "corner" ? "stop" : "short"}]]
    }
    run_and_finish $first

    # The model's frequencies near the pick are corrected by its error there. What
    # is left is how much that error moves within four codes. The model bench shows
    # it moving by about 1% at most over all 63, so 0.25% is allowed. The bound is that
    # plus half the largest model step around the pick, and every code whose
    # corrected frequency lies within it of the target runs.
    set residual 0.0025
    set second {}
    set errors {}
    foreach case $cases {
        lassign $case key range
        lassign [dict get $picks $case] setting pick
        set target [range_value $range target]
        set near {}
        for {set code [expr {max($pick - 4, 0)}]} {$code <= min($pick + 4, 63)} {incr code} {
            lappend near $code
        }
        set model_f [model_frequencies $key $range $setting $near]
        set error [expr {[frequency_of $key $range $setting $pick] / [dict get $model_f $pick] - 1.0}]
        dict set errors $case $error
        set step 0.0
        foreach code [lrange $near 1 end] {
            set step [expr {max($step, abs([dict get $model_f $code] / [dict get $model_f [expr {$code - 1}]] - 1.0))}]
        }
        set bound [expr {$residual + 0.5 * $step}]
        set suffix [range_value $range suffix]
        puts [format "model_%s%s_error_pct = %.4g" $key $suffix [expr {100.0 * $error}]]
        puts [format "bound_%s%s_pct = %.4g" $key $suffix [expr {100.0 * $bound}]]
        set candidates 0
        foreach code $near {
            set corrected [expr {[dict get $model_f $code] * (1.0 + $error)}]
            if {abs($corrected / $target - 1.0) <= $bound && ![dict exists $measured $key $range $setting $code]} {
                lappend second [list $key $range $setting $code [expr {$key eq "corner" ? "stop" : "short"}]]
                incr candidates
            }
        }
        puts "candidates_$key$suffix = $candidates"
    }
    run_and_finish $second

    # nearest measured code in each case
    set trims {}
    foreach case $cases {
        lassign $case key range
        set setting [lindex [dict get $picks $case] 0]
        set code [wave::nearest [range_value $range target] [dict get $measured $key $range $setting]]
        dict set trims $case [list $setting $code]
        puts "trim_$key[range_value $range suffix]_setting = $setting"
        puts "trim_$key[range_value $range suffix]_code = $code"
    }

    # neighbours of each kept code at the corner, the other range at the 2.00 MHz
    # trim, and the 27 C trim at the corner temperature
    set third {}
    foreach range {0 1} {
        lassign [dict get $trims [list corner $range]] setting code
        foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
            if {$neighbour >= 0 && $neighbour <= 63 && ![dict exists $measured corner $range $setting $neighbour]} {
                lappend third [list corner $range $setting $neighbour short]
            }
        }
    }
    lassign [dict get $trims {corner 0}] setting code
    if {![dict exists $measured corner 1 $setting $code]} {
        lappend third [list corner 1 $setting $code short]
    }
    if {[dict exists $trims {room 0}]} {
        lassign [dict get $trims {room 0}] room_setting room_code
        if {![dict exists $measured corner 0 $room_setting $room_code]} {
            lappend third [list corner 0 $room_setting $room_code short]
        }
    }
    run_and_finish $third

    # step between each kept code and its neighbours, and the model's error at each pick
    foreach range {0 1} {
        lassign [dict get $trims [list corner $range]] setting code
        set kept [frequency_of corner $range $setting $code]
        set step 0.0
        foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
            if {$neighbour >= 0 && $neighbour <= 63} {
                set step [expr {max($step, abs([frequency_of corner $range $setting $neighbour] / $kept - 1.0))}]
            }
        }
        set suffix [range_value $range suffix]
        puts [format "step%s_pct = %.4g" $suffix [expr {100.0 * $step}]]
        puts [format "model_error%s_pct = %.4g" $suffix [expr {100.0 * [dict get $errors [list corner $range]]}]]
    }

    # ratio of the ranges at the 2.00 MHz trim
    lassign [dict get $trims {corner 0}] setting code
    puts [format "range_ratio = %.5f" [expr {[frequency_of corner 1 $setting $code] / [frequency_of corner 0 $setting $code]}]]

    # drift at the corner temperature with the 2.00 MHz trim kept at 27 C
    if {[dict exists $trims {room 0}]} {
        lassign [dict get $trims {room 0}] room_setting room_code
        set drift [expr {100.0 * ([frequency_of corner 0 $room_setting $room_code] / [frequency_of room 0 $room_setting $room_code] - 1.0)}]
    } else {
        set drift 0.0
    }
    puts [format "drift_pct = %.4g" $drift]

    # trimmed figures from the kept runs at the corner
    dict for {path text} [harness_text] {
        if {$text ne [dict get $harness $path]} {
            error "$path changed during the trim, so its runs are not of one circuit"
        }
    }
    foreach range {0 1} {
        lassign [dict get $trims [list corner $range]] setting code
        # the kept record under a fixed name, for the datasheet's plots
        set record [file join $work kept[range_value $range suffix].txt]
        file copy -force [dict get $records corner $range $setting $code] $record
        set result [settled_figures $record [range_value $range settled]]
        dict set result startup_us [startup_us $result $enable [range_value $range settled]]
        dict set result settle_us [settle_us $result $enable [range_value $range settled]]
        set suffix [range_value $range suffix]
        foreach {figure name unit} {f_mhz f _mhz phase_error_deg phase_error _deg thd_vo1_pct thd_vo1 _pct
                thd_vo2_pct thd_vo2 _pct amplitude_ratio amplitude_ratio {} startup_us startup _us
                settle_us settle _us amplitude_mv amplitude _mv} {
            puts [format "%s%s%s = %.6g" $name $suffix $unit [dict get $result $figure]]
        }
    }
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
