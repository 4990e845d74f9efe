# Envelope overshoot after the amplitude reference step, as a share of the envelope change
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. scripts]
package require wave

# windows: 4 us before the step, and 10 to 14 us after it
set step_time 20e-6
set before {16e-6 20e-6}
set after {30e-6 34e-6}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc between {pairs start stop} {
    set values {}
    foreach {time value} $pairs {
        if {$time > $start && $time <= $stop} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no cycles between $start and $stop"
    }
    return $values
}

if {[catch {
    foreach code {0 32 63} {
        set data [wave::read_table [file join $env(SIGNOFF_DIR) agc_code$code.txt]]
        set times [wave::column $data time]
        if {[lindex $times end] < 0.999 * [lindex $after 1]} {
            error "code $code: the record ends at [lindex $times end] s, before the window after the step"
        }
        set vo2 [wave::column $data v(vo2)]
        set reference {}
        foreach high [wave::column $data v(xdut.vrefa)] low [wave::column $data v(xdut.vdc)] {
            lappend reference [expr {$high - $low}]
        }
        lassign [wave::window $times $reference {*}$before] - reference_before
        lassign [wave::window $times $reference {*}$after] - reference_after
        set step_pct [expr {100.0 * ([mean $reference_after] / [mean $reference_before] - 1.0)}]

        set pairs [wave::envelope $times $vo2 [mean $vo2]]
        set level_before [mean [between $pairs {*}$before]]
        set level_after [mean [between $pairs {*}$after]]
        set change [expr {$level_after - $level_before}]
        if {abs($change) < 1e-3} {
            error "code $code: envelope moved only [format %.2g $change] V"
        }
        set peak $level_after
        foreach value [between $pairs $step_time [lindex $after 1]] {
            if {($value - $level_after) * $change > ($peak - $level_after) * $change} {
                set peak $value
            }
        }
        set overshoot [expr {100.0 * ($peak - $level_after) / $change}]
        puts [format "reference_step_pct_code%d = %.4g" $code $step_pct]
        puts [format "envelope_change_pct_code%d = %.4g" $code [expr {100.0 * $change / $level_before}]]
        puts [format "overshoot_pct = %.4g" $overshoot]
    }
} message]} {
    puts stderr "agc: $message"
    exit 1
}
