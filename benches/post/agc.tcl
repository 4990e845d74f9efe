# Envelope overshoot after the amplitude reference step, as a share of the envelope change
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. scripts]
package require wave

# record, figure suffix, step time; windows 4 us before the step and 10 to 14 us after it
set runs {
    agc_code0.txt  {}   20e-6
    agc_code32.txt {}   20e-6
    agc_code63.txt {}   20e-6
    agc_1m.txt     _1m  24e-6
}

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
    foreach {record suffix step_time} $runs {
        set before [list [expr {$step_time - 4e-6}] $step_time]
        set after [list [expr {$step_time + 10e-6}] [expr {$step_time + 14e-6}]]
        set data [wave::read_table [file join $env(SIGNOFF_DIR) $record]]
        set times [wave::column $data time]
        if {[lindex $times end] < 0.999 * [lindex $after 1]} {
            error "$record: the record ends at [lindex $times end] s, before the window after the step"
        }
        set vo2 [wave::column $data v(vo2)]
        set reference {}
        foreach high [wave::column $data v(xdut.vdca)] low [wave::column $data v(xdut.vdc)] {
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
            error "$record: envelope moved only [format %.2g $change] V"
        }
        set peak $level_after
        foreach value [between $pairs $step_time [lindex $after 1]] {
            if {($value - $level_after) * $change > ($peak - $level_after) * $change} {
                set peak $value
            }
        }
        set overshoot [expr {100.0 * ($peak - $level_after) / $change}]
        set name [string range [file rootname $record] 4 end]
        puts [format "reference_step_pct_%s = %.4g" $name $step_pct]
        puts [format "envelope_change_pct_%s = %.4g" $name [expr {100.0 * $change / $level_before}]]
        puts [format "overshoot%s_pct = %.4g" $suffix $overshoot]
    }
} message]} {
    puts stderr "agc: $message"
    exit 1
}
