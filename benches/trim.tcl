# Production trim on transistors: successive search on Vo1, then a TM-off run at the pick
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require wave

set root [pwd]
set work $env(SIGNOFF_DIR)
set target 2.0e6
set corner_temp $env(SIGNOFF_TEMP)
set runs 0
set active {}

# The tester searches on FOUT with TM on. Until the model-guided search exists, we
# search on Vo1 with TM off, because a TM-on run costs several TM-off ones, and the
# testmode bench holds 16 x FOUT to Vo1 within 0.25%.
# A search run stops at 18 us and counts whole cycles from 15 us, where code 32 at
# slow reads 0.03% under its settled frequency and tt and fast read closer.
set search_start 15e-6
set search_stop 18e-6
set final_stop 31e-6

# header with the temperature replaced, for the 27 C search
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

# TM-off deck of one run
proc write_deck {name header code stop signals} {
    global env root work
    set folder [file join $work $name]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
    set handle [open [file join $folder run.sp] w]
    puts $handle "Siaquad trim run $name"
    puts $handle ".include $header"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle ".param code=$code tm=0"
    puts $handle ".include [file join $root benches harness.inc]"
    puts $handle ".tran 2n $stop"
    puts $handle ".control\nset wr_singlescale\nset wr_vecnames\nsave $signals\nrun"
    puts $handle "wrdata [file join $folder wave.txt] $signals\n.endc\n.end"
    close $handle
    return [list $folder $stop]
}

proc start_run {run} {
    incr ::runs
    set folder [lindex $run 0]
    set channel [open "|sh -c {cd $folder && exec ngspice -b run.sp > run.log 2>&1}" r]
    dict set ::active $channel [pid $channel]
    return $channel
}

# ngspice can stop a transient early and still exit 0, so the record must reach the stop time
proc finish_run {channel run} {
    lassign $run folder stop
    dict unset ::active $channel
    if {[catch {close $channel} message]} {
        error "ngspice failed in $folder: $message"
    }
    set data [wave::read_table [file join $folder wave.txt]]
    set end [lindex [wave::column $data time] end]
    if {$end < 0.999 * $stop} {
        error "the record in $folder ends at $end s, short of $stop s"
    }
    return $data
}

# Vo1 frequency over whole cycles from the start of the settled window
proc search_frequency {data} {
    set times [wave::column $data time]
    set vo1 [wave::column $data v(vo1)]
    lassign [wave::window $times $vo1 $::search_start [lindex $times end]] - window
    set level [expr {[tcl::mathop::+ {*}$window] / double([llength $window])}]
    return [lindex [wave::frequency $times $vo1 $level $::search_start 2] 0]
}

# One search step for every search, side by side
proc measure_codes {requests} {
    set running {}
    foreach {key header code} $requests {
        set run [write_deck ${key}_code$code $header $code $::search_stop v(vo1)]
        lappend running $key $code $run [start_run $run]
    }
    set results {}
    foreach {key code run channel} $running {
        lappend results $key $code [search_frequency [finish_run $channel $run]]
    }
    return $results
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
set harness [harness_text]

# searches: key -> header; frequency rises with the code
set searches [dict create corner [header_at $corner_temp]]
if {$corner_temp != 27} {
    dict set searches room [header_at 27]
}
dict for {key header} $searches {
    dict set code $key 0
    dict set seen $key {}
}

if {[catch {
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set requests {}
        dict for {key header} $searches {
            lappend requests $key $header [expr {[dict get $code $key] | (1 << $bit)}]
        }
        foreach {key trial frequency} [measure_codes $requests] {
            dict set seen $key $trial $frequency
            puts "search_${key}_code$trial = [format %.6g [expr {$frequency / 1e6}]]"
            if {$frequency <= $target} {
                dict set code $key $trial
            }
        }
    }

    # nearest of the code found and the next one up
    set requests {}
    dict for {key header} $searches {
        foreach candidate [list [dict get $code $key] [expr {min([dict get $code $key] + 1, 63)}]] {
            if {![dict exists $seen $key $candidate]} {
                lappend requests $key $header $candidate
            }
        }
    }
    foreach {key trial frequency} [measure_codes $requests] {
        dict set seen $key $trial $frequency
        puts "search_${key}_code$trial = [format %.6g [expr {$frequency / 1e6}]]"
    }
    dict for {key header} $searches {
        set low [dict get $code $key]
        set high [expr {min($low + 1, 63)}]
        dict set code $key [wave::nearest $target [dict create \
            $low [dict get $seen $key $low] $high [dict get $seen $key $high]]]
    }
    set pick [dict get $code corner]
    puts "trim_code = $pick"

    # final run at the pick, beside the corner's run at the 27 C pick
    set final [write_deck final_code$pick [dict get $searches corner] $pick $final_stop "v(vo1) v(vo2)"]
    set final_channel [start_run $final]
    if {[dict exists $searches room] && ![dict exists $seen corner [dict get $code room]]} {
        foreach {key trial frequency} [measure_codes [list corner [dict get $searches corner] [dict get $code room]]] {
            dict set seen $key $trial $frequency
            puts "search_${key}_code$trial = [format %.6g [expr {$frequency / 1e6}]]"
        }
    }

    # drift at the corner temperature with the code trimmed at 27 C
    if {[dict exists $searches room]} {
        set room_code [dict get $code room]
        set drift [expr {100.0 * ([dict get $seen corner $room_code] / [dict get $seen room $room_code] - 1.0)}]
        puts "room_code = $room_code"
    } else {
        set drift 0.0
    }
    puts [format "drift_pct = %.4g" $drift]

    # trimmed figures
    finish_run $final_channel $final
    dict for {path text} [harness_text] {
        if {$text ne [dict get $harness $path]} {
            error "$path changed during the trim, so its runs are not of one circuit"
        }
    }
    set figures f_mhz,phase_error_deg,thd_vo1_pct,thd_vo2_pct,amplitude_ratio,startup_us,amplitude_mv
    puts [exec tclsh [file join $root benches post measure.tcl] [file join [lindex $final 0] wave.txt] -figures $figures]
    puts "transistor_runs = $runs"
} message]} {
    puts stderr "trim: $message"
    # stop the runs still going, so that a failed trim leaves no ngspice behind
    dict for {channel process} $active {
        catch {exec kill {*}$process}
    }
    exit 1
}
