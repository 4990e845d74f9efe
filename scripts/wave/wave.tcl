# Frequency, phase and THD of ngspice transient waveforms
package provide wave 1.0

namespace eval wave {
    namespace export read_table column window frequency fourier thd phase_deg \
        phase_error_deg amplitude least nearest
}

# Read a wrdata file written with wr_singlescale and wr_vecnames. Returns a dict
# of column name to list. Lines starting with # are comments (test cases only).
proc wave::read_table {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set names {}
    set rows 0
    set data [dict create]
    set last_time {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$names eq {}} {
            set names $line
            if {[lindex $names 0] ne "time" || [llength $names] < 2} {
                error "wave: $path has no time header"
            }
            foreach name $names {
                dict set data $name {}
            }
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "wave: $path line $line_number has [llength $line] fields, expected [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "wave: $path line $line_number has a bad number '$value'"
            }
            dict lappend data $name $value
        }
        set time [lindex $line 0]
        if {$last_time ne {} && $time <= $last_time} {
            error "wave: $path line $line_number goes back in time"
        }
        set last_time $time
        incr rows
    }
    if {$rows < 16} {
        error "wave: $path has only $rows samples"
    }
    return $data
}

proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "wave: no column '$name' (have [dict keys $data])"
    }
    return [dict get $data $name]
}

# Samples of one signal between two times
proc wave::window {times values start stop} {
    set t {}
    set v {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend t $time
            lappend v $value
        }
    }
    return [list $t $v]
}

# Rising crossings of a level, linearly interpolated
proc wave::rising {times values level} {
    set crossings {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $previous_value < $level && $value >= $level} {
            lappend crossings [expr {$previous_time + ($level - $previous_value) \
                * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $crossings
}

# Frequency over whole cycles, from the first to the last rising crossing after
# start. Returns {frequency first_crossing cycles}.
proc wave::frequency {times values level start {min_cycles 4}} {
    set crossings {}
    foreach crossing [rising $times $values $level] {
        if {$crossing >= $start} {
            lappend crossings $crossing
        }
    }
    set cycles [expr {[llength $crossings] - 1}]
    if {$cycles < $min_cycles} {
        error "wave: only $cycles whole cycles after $start, need $min_cycles"
    }
    set first [lindex $crossings 0]
    set span [expr {[lindex $crossings end] - $first}]
    return [list [expr {$cycles / $span}] $first $cycles]
}

# Linear interpolation on a sorted time list, from a running index
proc wave::interpolate {times values time indexVar} {
    upvar 1 $indexVar index
    set count [llength $times]
    while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $time} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Four-point Lagrange interpolation on a sorted time list, from a running index.
# Linear interpolation of ngspice's uneven steps leaves spurs near -100 dBc, which
# a spectrum plot shows; the cubic takes them well under that. The first and last
# intervals fall back to linear.
proc wave::interpolate_cubic {times values time indexVar} {
    upvar 1 $indexVar index
    set count [llength $times]
    set linear [interpolate $times $values $time index]
    if {$index < 1 || $index > $count - 3} {
        return $linear
    }
    set result 0.0
    for {set j -1} {$j <= 2} {incr j} {
        set tj [lindex $times [expr {$index + $j}]]
        set weight 1.0
        for {set m -1} {$m <= 2} {incr m} {
            if {$m != $j} {
                set tm [lindex $times [expr {$index + $m}]]
                set weight [expr {$weight * ($time - $tm) / ($tj - $tm)}]
            }
        }
        set result [expr {$result + $weight * [lindex $values [expr {$index + $j}]]}]
    }
    return $result
}

# Amplitude and phase (degrees, cosine reference at start) of harmonics 1..count
# of frequency over exactly cycles periods from start. The record is resampled
# onto a uniform grid, because ngspice's time steps are not uniform.
proc wave::fourier {times values frequency start cycles {count 9}} {
    set period [expr {1.0 / $frequency}]
    set stop [expr {$start + $cycles * $period}]
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "wave: window $start to $stop lies outside the record"
    }
    set per_cycle 256
    set total [expr {$cycles * $per_cycle}]
    set step [expr {$period / $per_cycle}]
    set pi [expr {acos(-1)}]

    set samples {}
    set index 0
    for {set k 0} {$k < $total} {incr k} {
        lappend samples [interpolate $times $values [expr {$start + $k * $step}] index]
    }

    set result {}
    for {set h 1} {$h <= $count} {incr h} {
        set re 0.0
        set im 0.0
        set k 0
        foreach sample $samples {
            set angle [expr {2.0 * $pi * $h * $k / $per_cycle}]
            set re [expr {$re + $sample * cos($angle)}]
            set im [expr {$im - $sample * sin($angle)}]
            incr k
        }
        set re [expr {2.0 * $re / $total}]
        set im [expr {2.0 * $im / $total}]
        lappend result [list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / $pi}]]
    }
    return $result
}

proc wave::amplitude {harmonics} {
    return [lindex $harmonics 0 0]
}

# THD in percent from the fourier result
proc wave::thd {harmonics} {
    set fundamental [lindex $harmonics 0 0]
    if {$fundamental <= 0} {
        error "wave: no fundamental"
    }
    set sum 0.0
    foreach harmonic [lrange $harmonics 1 end] {
        set sum [expr {$sum + [lindex $harmonic 0] ** 2}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

proc wave::wrap {degrees} {
    set wrapped [expr {fmod($degrees + 180.0, 360.0)}]
    if {$wrapped <= 0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return [expr {$wrapped - 180.0}]
}

# Phase by which the first signal is ahead of the second, in (-180, 180]
proc wave::phase_deg {first second} {
    return [wrap [expr {[lindex $first 0 1] - [lindex $second 0 1]}]]
}

# Quadrature error: Vo1 must lag Vo2 by exactly 90 degrees
proc wave::phase_error_deg {vo1 vo2} {
    return [wrap [expr {[phase_deg $vo2 $vo1] - 90.0}]]
}

# Least value of a list
proc wave::least {values} {
    if {[llength $values] == 0} {
        error "wave: nothing to compare"
    }
    return [tcl::mathfunc::min {*}$values]
}

# Key of the value nearest to a target, from a dict of key to value
proc wave::nearest {target pairs} {
    if {[dict size $pairs] == 0} {
        error "wave: nothing to compare"
    }
    set pick {}
    dict for {key value} $pairs {
        if {$pick eq {} || abs($value - $target) < abs([dict get $pairs $pick] - $target)} {
            set pick $key
        }
    }
    return $pick
}

# Half the peak-to-peak swing of each cycle between rising crossings of a level,
# as a flat list {cycle_end swing ...}
proc wave::envelope {times values level} {
    set result {}
    set previous {}
    foreach crossing [rising $times $values $level] {
        if {$previous ne {}} {
            lassign [window $times $values $previous $crossing] - cycle_values
            lappend result $crossing [expr {([tcl::mathfunc::max {*}$cycle_values] - [tcl::mathfunc::min {*}$cycle_values]) / 2.0}]
        }
        set previous $crossing
    }
    return $result
}

# Time from a start (the EN edge) until every later cycle's swing stays within a
# band around the mean swing of the cycles that end after settled_from. Returns
# {time settled_swing}. A record whose last cycle is still outside the band fails.
proc wave::settling {times values level start settled_from {band 0.1}} {
    set pairs [envelope $times $values $level]
    set settled {}
    foreach {end swing} $pairs {
        if {$end > $settled_from} {
            lappend settled $swing
        }
    }
    if {[llength $settled] < 4} {
        error "wave: only [llength $settled] whole cycles after $settled_from, need 4"
    }
    set mean [expr {[tcl::mathop::+ {*}$settled] / double([llength $settled])}]
    # the first crossing after start opens the first cycle that can be judged
    set first {}
    foreach crossing [rising $times $values $level] {
        if {$crossing >= $start} {
            set first $crossing
            break
        }
    }
    set since $first
    set last_end {}
    foreach {end swing} $pairs {
        if {$end <= $start} {
            continue
        }
        if {abs($swing - $mean) > $band * $mean} {
            set since $end
        }
        set last_end $end
    }
    if {$since eq $last_end} {
        error "wave: the last cycle still lies outside [expr {100 * $band}]% of the settled swing"
    }
    return [list [expr {$since - $start}] $mean]
}
