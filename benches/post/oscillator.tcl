# Settled figures and start-up time of one oscillator record
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. scripts]
package require wave

proc settled_figures {path start} {
    set data [wave::read_table $path]
    set times [wave::column $data time]
    set vo1 [wave::column $data v(vo1)]
    set vo2 [wave::column $data v(vo2)]

    # level: mean of Vo2 over the window
    lassign [wave::window $times $vo2 $start [lindex $times end]] window_times window_values
    set level [expr {[tcl::mathop::+ {*}$window_values] / [llength $window_values]}]

    lassign [wave::frequency $times $vo2 $level $start] frequency first cycles
    set h1 [wave::fourier $times $vo1 $frequency $first $cycles]
    set h2 [wave::fourier $times $vo2 $frequency $first $cycles]
    dict set result f_mhz [expr {$frequency / 1e6}]
    dict set result vo1_mv [expr {1e3 * [wave::amplitude $h1]}]
    dict set result vo2_mv [expr {1e3 * [wave::amplitude $h2]}]
    dict set result amplitude_mv [wave::least [list [dict get $result vo1_mv] [dict get $result vo2_mv]]]
    dict set result phase_error_deg [wave::phase_error_deg $h1 $h2]
    dict set result thd_vo1_pct [wave::thd $h1]
    dict set result thd_vo2_pct [wave::thd $h2]
    dict set result amplitude_ratio [expr {[wave::amplitude $h1] / [wave::amplitude $h2]}]
    dict set result level $level
    dict set result data $data
    return $result
}

# Time from the EN edge to the end of the first cycle from which on every cycle
# of both outputs swings at least 90% of its settled amplitude. A cycle runs
# from one rising crossing of the output's own mean over the settled window to
# the next, and its swing is half its peak-to-peak.
proc startup_us {result enable start} {
    set data [dict get $result data]
    set times [wave::column $data time]
    set settled_at $enable
    foreach name {v(vo1) v(vo2)} settled {vo1_mv vo2_mv} {
        set floor [expr {0.9e-3 * [dict get $result $settled]}]
        set values [wave::column $data $name]
        lassign [wave::window $times $values $start [lindex $times end]] - window
        set level [expr {[tcl::mathop::+ {*}$window] / double([llength $window])}]
        set previous {}
        set first_good {}
        foreach crossing [wave::rising $times $values $level] {
            if {$previous ne {} && $previous >= $enable} {
                lassign [wave::window $times $values $previous $crossing] cycle_times cycle_values
                set swing [expr {([tcl::mathfunc::max {*}$cycle_values] - [tcl::mathfunc::min {*}$cycle_values]) / 2.0}]
                if {$swing < $floor} {
                    set first_good {}
                } elseif {$first_good eq {}} {
                    set first_good $crossing
                }
            }
            set previous $crossing
        }
        if {$first_good eq {}} {
            error "$name does not hold 90% of its settled amplitude by the end of the record"
        }
        set settled_at [expr {max($settled_at, $first_good)}]
    }
    return [expr {($settled_at - $enable) * 1e6}]
}

# Time from the EN edge until the envelope of both outputs stays within 10% of
# its settled value, each output crossing its own mean over the settled window
proc settle_us {result enable start} {
    set data [dict get $result data]
    set times [wave::column $data time]
    set settled_at $enable
    foreach name {v(vo1) v(vo2)} {
        set values [wave::column $data $name]
        lassign [wave::window $times $values $start [lindex $times end]] - window
        set level [expr {[tcl::mathop::+ {*}$window] / double([llength $window])}]
        lassign [wave::settling $times $values $level $enable $start] time
        set settled_at [expr {max($settled_at, $enable + $time)}]
    }
    return [expr {($settled_at - $enable) * 1e6}]
}
