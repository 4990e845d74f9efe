# Phase-noise estimate of the oscillator from the opened loop (Leeson's relation)
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. scripts]
package require wave

set boltzmann 1.380649e-23

# settled carrier windows, and the offsets
set before {16e-6 18e-6}
set after {18e-6 20e-6}
set offsets {10e3 100e3}

proc figures_of {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line - name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$name has no number: '$value'"
            }
            dict set result $name $value
        }
    }
    return $result
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the deck printed no $name"
    }
    return [dict get $figures $name]
}

# columns frequency, inoise_spectrum, onoise_spectrum
proc noise_table {path} {
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0 0] ne "frequency"} {
        error "$path has no frequency header"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3} {
            error "$path: bad line '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path: bad number '$value'"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 10} {
        error "$path has only [llength $rows] rows"
    }
    return $rows
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# half the peak-to-peak swing of every whole cycle in a window
proc amplitude {times values start stop} {
    lassign [wave::window $times $values $start $stop] window_times window_values
    set level [mean $window_values]
    set crossings [wave::rising $window_times $window_values $level]
    if {[llength $crossings] < 3} {
        error "fewer than two cycles between $start and $stop"
    }
    set swings {}
    foreach first [lrange $crossings 0 end-1] second [lrange $crossings 1 end] {
        lassign [wave::window $window_times $window_values $first $second] - cycle
        lappend swings [expr {([tcl::mathfunc::max {*}$cycle] - [tcl::mathfunc::min {*}$cycle]) / 2.0}]
    }
    return [mean $swings]
}

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set figures [figures_of [file join $env(SIGNOFF_DIR) run.log]]
    set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]

    # noise check first: the kit's resistor and an nfet at zero drain voltage
    # against 4kTR. A silent res_high_po would drop R's noise from every figure below.
    set res_ratio [expr {pow(1e-9 * [figure $figures res_noise_nv_rthz], 2) \
        / (4.0 * $boltzmann * $kelvin * [figure $figures res_check_ohm])}]
    set mos_ratio [expr {pow(1e-9 * [figure $figures mos_noise_nv_rthz], 2) \
        / (4.0 * $boltzmann * $kelvin * [figure $figures mos_check_ohm])}]
    puts [format "res_noise_ratio = %.4g" $res_ratio]
    puts [format "mos_noise_ratio = %.4g" $mos_ratio]
    if {$res_ratio < 0.9 || $res_ratio > 1.1} {
        error "res_high_po makes [format %.3g $res_ratio] of 4kTR in .noise"
    }
    if {$mos_ratio < 0.5 || $mos_ratio > 1.5} {
        error "the nfet makes [format %.3g $mos_ratio] of 4kT/R in .noise at zero drain voltage"
    }

    set carrier [wave::read_table [file join $env(SIGNOFF_DIR) carrier.txt]]
    set times [wave::column $carrier time]
    if {[lindex $times end] < 0.999 * [lindex $after 1]} {
        error "the carrier record ends at [lindex $times end] s"
    }

    foreach code {32 16} suffix {"" _code16} {
        set f0 [expr {1e6 * [figure $figures f0_code${code}_mhz]}]
        set loop_gain_db [figure $figures loop_gain_code${code}_db]
        if {abs($loop_gain_db) > 0.01} {
            error "code $code: loop gain at f0 is $loop_gain_db dB, the search did not settle"
        }
        set phase_slope [expr {1e-6 * [figure $figures phase_slope_code${code}_rad_mhz]}]
        set gain_slope [expr {1e-6 * [figure $figures gain_slope_code${code}_per_mhz]}]
        set density [expr {1e-9 * [figure $figures noise_code${code}_nv_rthz]}]

        # loaded Q from the phase slope alone; the gain slope would raise it
        set q [expr {$f0 / 2.0 * abs($phase_slope)}]
        set q_open_loop [expr {$f0 / 2.0 * hypot($phase_slope, $gain_slope)}]

        # carrier at the break, settled when two windows agree within 1%
        set ap [wave::column $carrier v(xcode${code}.ap)]
        set amplitude_before [amplitude $times $ap {*}$before]
        set amplitude [amplitude $times $ap {*}$after]
        set drift_pct [expr {100.0 * ($amplitude / $amplitude_before - 1.0)}]
        if {abs($drift_pct) > 1.0} {
            error "code $code: the carrier still moves [format %.2f $drift_pct]% between windows"
        }
        lassign [wave::frequency $times $ap [mean [lindex [wave::window $times $ap {*}$after] 1]] [lindex $before 0]] f_carrier

        # Flicker: input-referred noise at the lowest point taken as b/f, and the
        # corner put where b/f meets Sv(f0). It is folded in as (1 + fc/df).
        set rows [noise_table [file join $env(SIGNOFF_DIR) noise_code$code.txt]]
        lassign [lindex $rows 0] f_low input_low
        lassign [lindex $rows 1] f_next input_next
        set exponent [expr {2.0 * log($input_low / $input_next) / log($f_next / $f_low)}]
        if {$exponent > 0.7} {
            set corner [expr {$f_low * $input_low ** 2 / $density ** 2}]
        } else {
            set corner 0.0
        }

        # Closing the loop gives v = n / (1 - H), and near f0 |1 - H| = |dphi/df| df = 2 Q df / f0.
        # Half of that is phase noise against a carrier power of A^2/2, so Leeson's relation reads
        # L(df) = Sv / A^2 * (f0 / (2 Q df))^2, times (1 + fc/df) for the upconverted flicker.
        set pn {}
        foreach offset $offsets {
            set ratio [expr {$density ** 2 / $amplitude ** 2 * ($f0 / (2.0 * $q * $offset)) ** 2 \
                * (1.0 + $corner / $offset)}]
            lappend pn [expr {10.0 * log10($ratio)}]
        }

        puts [format "f0_mhz%s = %.5g" $suffix [expr {$f0 / 1e6}]]
        puts [format "f_carrier_mhz%s = %.5g" $suffix [expr {$f_carrier / 1e6}]]
        puts [format "q_loaded%s = %.4g" $suffix $q]
        puts [format "q_open_loop%s = %.4g" $suffix $q_open_loop]
        puts [format "noise_density_nv_rthz%s = %.4g" $suffix [expr {1e9 * $density}]]
        puts [format "amplitude_mv%s = %.4g" $suffix [expr {1e3 * $amplitude}]]
        puts [format "amplitude_drift_pct%s = %.3g" $suffix $drift_pct]
        puts [format "flicker_corner_khz%s = %.4g" $suffix [expr {$corner / 1e3}]]
        puts [format "pn_10khz_dbc_hz%s = %.4g" $suffix [lindex $pn 0]]
        puts [format "pn_100khz_dbc_hz%s = %.4g" $suffix [lindex $pn 1]]
    }
} message]} {
    puts stderr "phase_noise: $message"
    exit 1
}
