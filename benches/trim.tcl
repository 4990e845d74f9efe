# Production trim on transistors: successive search on FOUT, then a TM-off run at the pick
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require wave

set root [pwd]
set work $env(SIGNOFF_DIR)
set target 2.0e6
set corner_temp $env(SIGNOFF_TEMP)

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

# Deck of one run; tm=1 records FOUT, tm=0 records both outputs
proc write_deck {name header code tm} {
    global env root work
    set folder [file join $work $name]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
    if {$tm} {
        set stop 34u
        set signals "v(fout)"
    } else {
        set stop 31u
        set signals "v(vo1) v(vo2)"
    }
    set handle [open [file join $folder run.sp] w]
    puts $handle "Siaquad trim run $name"
    puts $handle ".include $header"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle ".param code=$code tm=$tm"
    puts $handle ".include [file join $root benches harness.inc]"
    if {$tm} {
        # the kit's flip-flops miscount under the default truncation error control
        puts $handle ".option trtol=1 chgtol=1e-16"
    }
    puts $handle ".tran 2n $stop"
    puts $handle ".control\nset wr_singlescale\nset wr_vecnames\nsave $signals\nrun"
    puts $handle "wrdata [file join $folder wave.txt] $signals\n.endc\n.end"
    close $handle
    return $folder
}

proc start_run {folder} {
    return [open "|sh -c {cd $folder && exec ngspice -b run.sp > run.log 2>&1}" r]
}

proc finish_run {channel folder} {
    if {[catch {close $channel} message]} {
        error "ngspice failed in $folder: $message"
    }
    if {![file exists [file join $folder wave.txt]]} {
        error "no waveform in $folder"
    }
}

# 16 x FOUT frequency, from the third rising edge on, so the first two periods are skipped
proc fout_frequency {folder} {
    global env
    set data [wave::read_table [file join $folder wave.txt]]
    set times [wave::column $data time]
    set edges [wave::rising $times [wave::column $data v(fout)] [expr {$env(SIGNOFF_VDD) / 2.0}]]
    if {[llength $edges] == 3} {
        # No fourth edge before the end: the frequency is below this bound,
        # which settles the search only when the bound is under the target.
        set bound [expr {16.0 / ([lindex $times end] - [lindex $edges 2])}]
        if {$bound <= $::target} {
            set ::bounded($folder) 1
            return $bound
        }
    }
    if {[llength $edges] < 4} {
        error "only [llength $edges] FOUT edges in $folder"
    }
    set measured [lrange $edges 2 end]
    set periods [expr {[llength $measured] - 1}]
    return [expr {16.0 * $periods / ([lindex $measured end] - [lindex $measured 0])}]
}

# One search step for every search, side by side
proc measure_codes {requests} {
    set running {}
    foreach {key header code} $requests {
        set folder [write_deck ${key}_code$code $header $code 1]
        lappend running $key $code $folder [start_run $folder]
    }
    set results {}
    foreach {key code folder channel} $running {
        finish_run $channel $folder
        lappend results $key $code [fout_frequency $folder]
    }
    return $results
}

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
            # a bound is printed under its own name, never as a measured frequency
            set name search_${key}_code$trial
            if {[info exists ::bounded([file join $::work ${key}_code$trial])]} {
                append name _below
            }
            puts "$name = [format %.6g [expr {$frequency / 1e6}]]"
            if {$frequency <= $target} {
                dict set code $key $trial
            }
        }
    }

    # the nearest of the code found and the next one up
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
    }
    dict for {key header} $searches {
        set low [dict get $code $key]
        set high [expr {min($low + 1, 63)}]
        dict set code $key [wave::nearest $target [dict create \
            $low [dict get $seen $key $low] $high [dict get $seen $key $high]]]
    }
    set pick [dict get $code corner]
    puts "trim_code = $pick"

    # the corner's frequency at the 27 C pick, run beside the final TM-off run
    set folder [write_deck final_code$pick [dict get $searches corner] $pick 0]
    set final [start_run $folder]
    if {[dict exists $searches room] && ![dict exists $seen corner [dict get $code room]]} {
        foreach {key trial frequency} [measure_codes [list corner [dict get $searches corner] [dict get $code room]]] {
            dict set seen $key $trial $frequency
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

    # TM-off run at the pick
    finish_run $final $folder
    set figures f_mhz,phase_error_deg,thd_vo1_pct,thd_vo2_pct,amplitude_ratio,startup_us,amplitude_mv
    puts [exec tclsh [file join $root benches post measure.tcl] [file join $folder wave.txt] -figures $figures]
} message]} {
    puts stderr "trim: $message"
    exit 1
}
