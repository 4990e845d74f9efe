# Datasheet plots from recorded runs: tclsh doc/plots/plots.tcl PLOT -option value ...
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. scripts]
package require wave
package require model
source [file join [file dirname [file normalize [info script]]] .. .. benches post oscillator.tcl]

namespace eval plots {
    variable here [file dirname [file normalize [info script]]]
    variable pi [expr {acos(-1)}]
    variable codes 64
    variable corners {slow tt fast}
    variable settings {0 1 2 3}
    # Each range's target, trim window and bounds at codes 0 and 63. The 1.00 MHz
    # range has no rows of its own at codes 0 and 63, so it is drawn with half of
    # the 2.00 MHz ones.
    variable ranges {
        0 {title "2.00 MHz range (RNG low)" target 2.00 low 1.97 high 2.03 code0 1.80 code63 2.20}
        1 {title "1.00 MHz range (RNG high)" target 1.00 low 0.985 high 1.015 code0 0.90 code63 1.10}
    }
}

# Tables

# Oscillator record from wrdata (time, v(vo1), v(vo2), maybe more)
proc plots::read_record {path} {
    if {[catch {wave::read_table $path} data]} {
        error "plots: $data"
    }
    set times [wave::column $data time]
    foreach name {v(vo1) v(vo2)} {
        if {![dict exists $data $name]} {
            error "plots: $path has no column $name (header: [dict keys $data])"
        }
    }
    return [list $times [dict get $data v(vo1)] [dict get $data v(vo2)]]
}

# Whitespace table with one line per code 0..63. With a header the names must be
# exactly those given; without one (wrdata without wr_vecnames) the first line is data.
proc plots::read_code_table {path names {header_required 1}} {
    variable codes
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set rows {}
    set line_number 0
    set header_seen 0
    foreach line $lines {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {!$header_seen && ![string is double -strict [lindex $line 0]]} {
            if {$line ne $names} {
                error "plots: $path has header '$line', expected '$names'"
            }
            set header_seen 1
            continue
        }
        if {!$header_seen && $header_required} {
            error "plots: $path has no header '$names'"
        }
        set header_seen 1
        if {[llength $line] != [llength $names]} {
            error "plots: $path line $line_number has [llength $line] fields, expected [llength $names]"
        }
        foreach value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "plots: $path line $line_number has a bad number '$value'"
            }
        }
        set code [lindex $line 0]
        if {abs($code - [llength $rows]) > 1e-9} {
            error "plots: $path line $line_number has code $code, expected [llength $rows]"
        }
        lappend rows $line
    }
    if {[llength $rows] != $codes} {
        error "plots: $path has [llength $rows] codes, expected $codes"
    }
    return $rows
}

# Whole cycles

# Rising crossings at the signal's mean over the second half of the record
proc plots::crossings {times values start} {
    set middle [expr {([lindex $times 0] + [lindex $times end]) / 2.0}]
    lassign [wave::window $times $values [expr {max($start, $middle)}] [lindex $times end]] - late
    if {[llength $late] < 2} {
        error "plots: the record has no samples after $start s"
    }
    set level [expr {[tcl::mathop::+ {*}$late] / double([llength $late])}]
    set result {}
    foreach crossing [wave::rising $times $values $level] {
        if {$crossing >= $start} {
            lappend result $crossing
        }
    }
    return $result
}

# The record's last whole cycles, as many as asked. Returns {frequency first_crossing}.
proc plots::last_cycles {times values cycles start} {
    set found [crossings $times $values $start]
    set whole [expr {[llength $found] - 1}]
    if {$whole < $cycles} {
        error "plots: the record has only [expr {max($whole, 0)}] whole cycles after $start s, need $cycles"
    }
    set first [lindex $found end-$cycles]
    set last [lindex $found end]
    return [list [expr {$cycles / ($last - $first)}] $first]
}

# Spectrum

# In-place radix-2 FFT of two lists of equal power-of-two length
proc plots::fft {realName imagName} {
    upvar 1 $realName re $imagName im
    variable pi
    set count [llength $re]

    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $swap
            set swap [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set a $k} {$a < $count} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
}

# Hann-windowed spectrum of each signal over exactly cycles periods of frequency
# from start. The record is resampled onto an even grid of a power-of-two length,
# so harmonic h falls on bin h * cycles. Returns a dict: bin_hz, fundamental (the
# fundamental amplitude of each signal) and levels (dBc of every bin of each signal).
proc plots::spectrum {times signals frequency start cycles} {
    variable pi
    set period [expr {1.0 / $frequency}]
    set stop [expr {$start + $cycles * $period}]
    if {$start < [lindex $times 0] || $stop > [lindex $times end] * (1 + 1e-12)} {
        error "plots: window $start to $stop s lies outside the record"
    }

    # at least 64 samples a cycle
    set count 1
    while {$count < 64 * $cycles} {
        set count [expr {$count * 2}]
    }
    set step [expr {$cycles * $period / $count}]

    set fundamentals {}
    set levels {}
    foreach values $signals {
        set re {}
        set im {}
        set index 0
        for {set n 0} {$n < $count} {incr n} {
            set sample [wave::interpolate_cubic $times $values [expr {$start + $n * $step}] index]
            lappend re [expr {$sample * 0.5 * (1.0 - cos(2.0 * $pi * $n / $count))}]
            lappend im 0.0
        }
        fft re im

        # Power over the centre bin and its two neighbours, which hold 1.5 times a
        # centred tone's power in a Hann window, so a small frequency error does not
        # read as a lower level. Scaled so that a sine of amplitude A reads A.
        set scale [expr {4.0 / $count}]
        set fundamental [tone_amplitude $re $im $cycles $scale]
        if {$fundamental <= 0} {
            error "plots: no fundamental"
        }
        set bins {}
        for {set k 0} {$k <= $count / 2} {incr k} {
            set amplitude [expr {$scale * hypot([lindex $re $k], [lindex $im $k])}]
            lappend bins [expr {20.0 * log10(max($amplitude / $fundamental, 1e-12))}]
        }
        lappend fundamentals $fundamental
        lappend levels $bins
    }
    return [dict create bin_hz [expr {1.0 / ($count * $step)}] cycles $cycles count $count \
        fundamental $fundamentals levels $levels]
}

proc plots::tone_amplitude {re im bin scale} {
    set power 0.0
    for {set k [expr {$bin - 1}]} {$k <= $bin + 1} {incr k} {
        set power [expr {$power + [lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
    }
    return [expr {$scale * sqrt($power / 1.5)}]
}

# Level in dBc of harmonics 2..count of each signal, from the spectrum dict
proc plots::harmonics {result {count 10}} {
    set cycles [dict get $result cycles]
    set size [dict get $result count]
    set out {}
    foreach bins [dict get $result levels] {
        set row {}
        for {set h 2} {$h <= $count} {incr h} {
            set center [expr {$h * $cycles}]
            if {$center + 1 > $size / 2} {
                error "plots: harmonic $h lies above the resampled Nyquist frequency"
            }
            set power 0.0
            foreach k [list [expr {$center - 1}] $center [expr {$center + 1}]] {
                set power [expr {$power + 10.0 ** ([lindex $bins $k] / 10.0)}]
            }
            lappend row [expr {10.0 * log10($power / 1.5)}]
        }
        lappend out $row
    }
    return $out
}

# Spectrum over the record's last whole cycles
proc plots::record_spectrum {times vo1 vo2 cycles {start 0}} {
    lassign [last_cycles $times $vo1 $cycles $start] frequency first
    set result [spectrum $times [list $vo1 $vo2] $frequency $first $cycles]
    dict set result frequency $frequency
    return $result
}

# DAC linearity: DNL in LSB of steps 1..63, from currents at codes 0..63
proc plots::dnl {currents} {
    set lsb [expr {([lindex $currents end] - [lindex $currents 0]) / ([llength $currents] - 1.0)}]
    if {$lsb <= 0} {
        error "plots: the DAC current does not rise from code 0 to code [expr {[llength $currents] - 1}]"
    }
    set out {}
    for {set k 1} {$k < [llength $currents]} {incr k} {
        lappend out [expr {([lindex $currents $k] - [lindex $currents $k-1]) / $lsb - 1.0}]
    }
    return $out
}

# Drawing

proc plots::write_data {path header rows} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# generated by doc/plots/plots.tcl"
    puts $handle "# $header"
    foreach row $rows {
        puts $handle $row
    }
    close $handle
}

proc plots::gnuplot_string {text} {
    return "'[string map {' ''} $text]'"
}

# Runs one of the .gp scripts here with the given variables. gnuplot exits 0 after
# some faults (an empty data file draws nothing but warns), so any output fails too.
proc plots::draw {script output variables} {
    variable here
    if {[auto_execok gnuplot] eq ""} {
        error "plots: gnuplot is not installed"
    }
    set settings {}
    dict set variables output $output
    dict set variables dir $here/
    dict for {name value} $variables {
        if {[string is double -strict $value]} {
            lappend settings "$name = $value"
        } else {
            lappend settings "$name = [gnuplot_string $value]"
        }
    }
    file delete $output
    if {[catch {exec gnuplot -e [join $settings "; "] [file join $here $script] 2>@1} message]} {
        error "plots: gnuplot failed on $script: $message"
    }
    if {[string trim $message] ne ""} {
        error "plots: gnuplot on $script said: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "plots: gnuplot wrote no $output"
    }
    return $output
}

proc plots::plot_waveforms {options} {
    lassign [read_record [dict get $options -input]] times vo1 vo2
    set cycles [dict get $options -cycles]
    lassign [last_cycles $times $vo1 $cycles 0] frequency first
    set rows {}
    foreach time $times one $vo1 two $vo2 {
        if {$time >= $first} {
            lappend rows [format "%.6f %.6f %.6f" [expr {$time * 1e6}] $one $two]
        }
    }
    set data [file join [dict get $options -work] waveforms.dat]
    write_data $data "time_us vo1_v vo2_v" $rows
    draw waveforms.gp [dict get $options -output] [dict create data $data \
        label [dict get $options -label] f_mhz [format %.4f [expr {$frequency / 1e6}]]]
}

# One record or two (the 2.00 MHz and 1.00 MHz ranges), a panel each
proc plots::plot_spectrum {options} {
    set inputs [dict get $options -input]
    set starts [per_record $options -start]
    set variables [dict create label [dict get $options -label] panels [llength $inputs]]
    set panel 0
    foreach input $inputs start $starts {
        incr panel
        lassign [read_record $input] times vo1 vo2
        set result [record_spectrum $times $vo1 $vo2 [dict get $options -cycles] $start]
        set bin_mhz [expr {[dict get $result bin_hz] / 1e6}]
        set cycles [dict get $result cycles]
        lassign [dict get $result levels] level1 level2

        # From half the fundamental, to keep the DC bin out, up to 10.5 f0. Bins are
        # clipped at the floor, because the resampling and rounding noise far below it
        # only hides the harmonics.
        set floor -140.0
        set rows {}
        for {set k [expr {$cycles / 2}]} {$k <= 10.5 * $cycles} {incr k} {
            lappend rows [format "%.6f %.3f %.3f" [expr {$k * $bin_mhz}] \
                [expr {max([lindex $level1 $k], $floor)}] [expr {max([lindex $level2 $k], $floor)}]]
        }
        set data [file join [dict get $options -work] spectrum_$panel.dat]
        write_data $data "f_mhz vo1_dbc vo2_dbc" $rows

        lassign [harmonics $result] harmonics1 harmonics2
        set rows {}
        set h 2
        foreach one $harmonics1 two $harmonics2 {
            lappend rows [format "%.6f %.3f %.3f" [expr {$h * $cycles * $bin_mhz}] $one $two]
            incr h
        }
        set peaks [file join [dict get $options -work] harmonics_$panel.dat]
        write_data $peaks "f_mhz vo1_dbc vo2_dbc" $rows
        dict set variables data_$panel $data
        dict set variables peaks_$panel $peaks
        dict set variables f_mhz_$panel [format %.4f [expr {[dict get $result frequency] / 1e6}]]
        dict set variables cycles_$panel $cycles
    }
    dict set variables floor_dbc $floor
    draw spectrum.gp [dict get $options -output] $variables
}

# An option given once for every record, or once for them all
proc plots::per_record {options key} {
    set values [dict get $options $key]
    set count [llength [dict get $options -input]]
    if {[llength $values] == 1} {
        return [lrepeat $count $values]
    }
    if {[llength $values] != $count} {
        error "plots: $key has [llength $values] values for $count records"
    }
    return $values
}

# Every bank setting's code sweep at tt, slow and fast in both ranges, from the
# folder that the model's sweep writes. Returns a dict of range to columns (the
# frequencies in MHz of CB 0 to 3 at each corner in turn) and kept (corner to the
# setting that the coarse rule keeps).
proc plots::read_sweeps {directory} {
    variable corners
    variable settings
    variable ranges
    set result {}
    dict for {range limits} $ranges {
        set columns {}
        foreach corner $corners {
            set pairs {}
            foreach setting $settings {
                set path [file join $directory sweep_${corner}_rng${range}_cb$setting.txt]
                set frequencies [lmap row [read_code_table $path {code f_mhz amplitude_mv}] {lindex $row 1}]
                lappend columns $frequencies
                dict set pairs $setting [list [lindex $frequencies 0] [lindex $frequencies end]]
            }
            dict set result $range kept $corner [model::nearest_setting $pairs [dict get $limits target]]
        }
        dict set result $range columns $columns
    }
    return $result
}

# A panel for each range, the setting kept at each corner drawn heavy
proc plots::plot_frequency {options} {
    variable corners
    variable settings
    variable ranges
    variable codes
    set sweeps [read_sweeps [dict get $options -input]]
    set variables [dict create label [dict get $options -label]]
    dict for {range limits} $ranges {
        set columns [dict get $sweeps $range columns]
        set rows {}
        for {set code 0} {$code < $codes} {incr code} {
            lappend rows [join [concat $code [lmap column $columns {format %.6f [lindex $column $code]}]]]
        }
        set data [file join [dict get $options -work] frequency_rng$range.dat]
        write_data $data "code then f_mhz of CB 0 to 3 at [join $corners {, }]" $rows

        # the settings named at the right end of the tt curves
        set ends {}
        set tt [lsearch $corners tt]
        foreach setting $settings {
            set column [lindex $columns [expr {$tt * [llength $settings] + $setting}]]
            lappend ends [format "%d %.6f \"CB %d\"" [expr {$codes - 1}] [lindex $column end] $setting]
        }
        set labels [file join [dict get $options -work] frequency_ends_rng$range.dat]
        write_data $labels "code f_mhz setting, at tt" $ends

        dict set variables data_$range $data
        dict set variables ends_$range $labels
        dict for {corner setting} [dict get $sweeps $range kept] {
            dict set variables kept_${corner}_$range $setting
        }
        dict for {name value} $limits {
            dict set variables ${name}_$range $value
        }
    }
    draw frequency_code.gp [dict get $options -output] $variables
}

# Envelope of both outputs from EN, with the start-up and settling times exactly
# as the trim bench takes them. Returns a dict: startup_us, settle_us, f_mhz,
# stop_us, and for each output its settled swing (vo1_mv) and envelope as a flat
# list of cycle end (us from EN) and swing (mV).
proc plots::settling_figures {path enable settled} {
    set result [settled_figures $path $settled]
    set data [dict get $result data]
    set times [wave::column $data time]
    set figures [dict create startup_us [startup_us $result $enable $settled] settle_us [settle_us $result $enable $settled] \
        f_mhz [dict get $result f_mhz] stop_us [expr {([lindex $times end] - $enable) * 1e6}]]
    foreach name {v(vo1) v(vo2)} output {vo1 vo2} {
        set values [wave::column $data $name]
        lassign [wave::window $times $values $settled [lindex $times end]] - window
        set level [expr {[tcl::mathop::+ {*}$window] / double([llength $window])}]
        dict set figures ${output}_mv [expr {1e3 * [lindex [wave::settling $times $values $level $enable $settled] 1]}]
        set envelope {}
        foreach {end swing} [wave::envelope $times $values $level] {
            if {$end > $enable} {
                lappend envelope [expr {($end - $enable) * 1e6}] [expr {1e3 * $swing}]
            }
        }
        dict set figures ${output}_envelope $envelope
    }
    return $figures
}

# One record or two (the 2.00 MHz and 1.00 MHz ranges), a panel each
proc plots::plot_settling {options} {
    set inputs [dict get $options -input]
    set settled_list [per_record $options -settled]
    set enable [dict get $options -enable]
    set variables [dict create label [dict get $options -label] panels [llength $inputs]]
    set panel 0
    foreach input $inputs settled $settled_list {
        incr panel
        set figures [settling_figures $input $enable $settled]
        foreach output {vo1 vo2} {
            set rows {}
            foreach {time swing} [dict get $figures ${output}_envelope] {
                lappend rows [format "%.4f %.3f" $time $swing]
            }
            set data [file join [dict get $options -work] settling_${panel}_$output.dat]
            write_data $data "time_from_en_us swing_mv" $rows
            dict set variables ${output}_$panel $data
            dict set variables ${output}_mv_$panel [format %.3f [dict get $figures ${output}_mv]]
        }
        foreach name {startup_us settle_us f_mhz stop_us} {
            dict set variables ${name}_$panel [format %.4f [dict get $figures $name]]
        }
    }
    draw settling.gp [dict get $options -output] $variables
}

# One table a mismatch sample: every sample as points, with the least and the
# greatest DNL of each step as lines
proc plots::plot_dnl {options} {
    variable codes
    set inputs [dict get $options -input]
    set columns {}
    foreach path $inputs {
        set currents {}
        foreach row [read_code_table $path {code i1_ua} 0] {
            lappend currents [lindex $row 1]
        }
        lappend columns [dnl $currents]
    }
    set rows {}
    for {set step 0} {$step < $codes - 1} {incr step} {
        set values {}
        foreach column $columns {
            lappend values [lindex $column $step]
        }
        lappend rows [format "%d %.5f %.5f %s" [expr {$step + 1}] [tcl::mathfunc::min {*}$values] \
            [tcl::mathfunc::max {*}$values] [join [lmap value $values {format %.5f $value}]]]
    }
    set data [file join [dict get $options -work] dac_dnl.dat]
    write_data $data "code least_lsb greatest_lsb then one column a sample" $rows
    draw dac_dnl.gp [dict get $options -output] [dict create data $data samples [llength $inputs] \
        label [dict get $options -label]]
}

# Command line

proc plots::main {arguments} {
    set usage "usage: plots.tcl waveforms|spectrum|settling|frequency|dnl -output FILE.png -label TEXT -input FILE ?FILE? (dnl: one or more; frequency: the folder of sweep tables) ?-cycles N? ?-start SECONDS (spectrum, one a record)? ?-settled SECONDS -enable SECONDS (settling)? ?-work DIR?"
    set plot [lindex $arguments 0]
    set defaults [dict create -input {} -output {} -label {} -work build/plots]
    switch -- $plot {
        waveforms {
            dict set defaults -cycles 4
        }
        spectrum {
            dict set defaults -cycles 200
            dict set defaults -start 0
        }
        settling {
            dict set defaults -settled 20e-6
            dict set defaults -enable 1e-6
        }
        frequency -
        dnl {}
        default {
            error "plots: unknown plot '$plot'\n$usage"
        }
    }
    set options $defaults
    set rest [lrange $arguments 1 end]
    if {[llength $rest] % 2} {
        error "plots: option without a value\n$usage"
    }
    foreach {key value} $rest {
        if {![dict exists $defaults $key]} {
            error "plots: unknown option $key for $plot\n$usage"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} {
            error "plots: $plot needs $key\n$usage"
        }
    }
    if {$plot in {waveforms frequency} && [llength [dict get $options -input]] != 1} {
        error "plots: $plot takes one -input"
    }
    if {$plot in {spectrum settling} && [llength [dict get $options -input]] > 2} {
        error "plots: $plot takes one or two records, a panel each"
    }
    if {[dict exists $options -cycles] && (![string is integer -strict [dict get $options -cycles]] \
            || [dict get $options -cycles] < 2)} {
        error "plots: -cycles must be a whole number of at least 2"
    }
    foreach key {-start -settled -enable} {
        if {[dict exists $options $key]} {
            foreach value [dict get $options $key] {
                if {![string is double -strict $value]} {
                    error "plots: $key must be a time in seconds, not '$value'"
                }
            }
        }
    }
    plot_$plot $options
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "plots: wrote [dict get [lrange $argv 1 end] -output]"
}
